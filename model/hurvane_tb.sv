// -----------------------------------------------------------------------------
// hurvane_tb.sv: wake, static Io and supply-ramp runs of the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module hurvane_tb;

    reg        enable;
    reg  [3:0] trim;
    real       supply;
    real       io;

    hurvane dut (.EN(enable), .TRIM(trim), .VDD(supply), .IO(io));

    // Fitted parameters of one corner, as defparam lines
    `include "hurvane_params.svh"

    localparam integer samples       = 4000;
    localparam real    sample_ns     = 10.0;
    localparam real    enable_ns     = 1000.0;
    localparam real    band          = 0.02;
    localparam real    tail_ns       = 2000.0;

    real    waveform [0:samples-1];
    string  mode, out_path;
    integer out_file, index, code, point, supply_index, temp_index;
    real    final_io, last_out_ns, ramp_s, start_supply, start_ns, now_ns, temp_c;
    real    supplies [0:2];

    // Io sampled for samples x sample_ns after start_ns, then the 2% settling
    // time from start_ns and the final Io over the last tail_ns
    task automatic record_wake(input real from_ns, input real final_supply,
                               input real ramp_ns);
        real t;
        integer count;
        begin
            for (index = 0; index < samples; index = index + 1) begin
                #(sample_ns);
                t = from_ns + (index + 1) * sample_ns;
                if (ramp_ns > 0.0)
                    supply = (t < ramp_ns) ? final_supply * t / ramp_ns : final_supply;
                waveform[index] = io;
            end
            final_io = 0.0;
            count    = 0;
            for (index = 0; index < samples; index = index + 1)
                if ((index + 1) * sample_ns > samples * sample_ns - tail_ns) begin
                    final_io = final_io + waveform[index];
                    count    = count + 1;
                end
            final_io    = final_io / count;
            last_out_ns = 0.0;
            for (index = 0; index < samples; index = index + 1)
                if ((waveform[index] - final_io > band * final_io) ||
                    (final_io - waveform[index] > band * final_io))
                    last_out_ns = (index + 1) * sample_ns;
        end
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "wake";
        if (!$value$plusargs("out=%s", out_path)) out_path = "";
        enable = 1'b0;
        trim   = 4'b0111;
        supply = dut.corner_supply;

        // Wake from EN at the corner's supply
        if (mode == "wake") begin
            #(enable_ns);
            enable = 1'b1;
            record_wake(enable_ns, supply, 0.0);
            if (last_out_ns >= samples * sample_ns - tail_ns) begin
                $fatal(1, "model: Io has not settled within the run");
            end
            $display("wake_us = %.4f", last_out_ns / 1000.0);
            $display("inject_us = %.4f", dut.inject_time * 1.0e6);
            $display("io_ua = %.4f", final_io * 1.0e6);
            if (out_path != "") begin
                out_file = $fopen(out_path, "w");
                $fdisplay(out_file, "time_us io_ua");
                for (index = 0; index < samples; index = index + 1)
                    $fdisplay(out_file, "%.3f %.5f", (index + 1) * sample_ns / 1000.0,
                              waveform[index] * 1.0e6);
                $fclose(out_file);
            end
        end

        // Static Io over temperature, supply and code
        else if (mode == "static") begin
            supplies[0] = 2.7;
            supplies[1] = 3.3;
            supplies[2] = 3.6;
            out_file = $fopen(out_path, "w");
            $fdisplay(out_file, "temp_c vdd_v code io_ua");
            for (temp_index = 0; temp_index < 12; temp_index = temp_index + 1) begin
                temp_c = -40.0 + 15.0 * temp_index;
                for (supply_index = 0; supply_index < 3; supply_index = supply_index + 1)
                    for (code = 0; code < 16; code = code + 1)
                        $fdisplay(out_file, "%.1f %.2f %0d %.5f", temp_c, supplies[supply_index],
                                  code, dut.io_static(temp_c, supplies[supply_index], code) * 1.0e6);
            end
            $fclose(out_file);
        end

        // Supply ramp from 0 with EN tied to VDD. The start-up runs once the
        // supply covers the gate line's drop and Vbg, and the wake is timed
        // from that moment.
        else if (mode == "ramp") begin
            if (!$value$plusargs("ramp=%f", ramp_s)) begin
                $fatal(1, "model: ramp mode needs +ramp=SECONDS");
            end
            start_supply = dut.gate_line_drop + dut.vbg_27;
            start_ns     = ramp_s * 1.0e9 * start_supply / dut.corner_supply;
            supply       = start_supply;
            #(start_ns);
            enable = 1'b1;
            record_wake(start_ns, dut.corner_supply, ramp_s * 1.0e9);
            if (last_out_ns >= samples * sample_ns - tail_ns) begin
                $fatal(1, "model: Io has not settled within the run");
            end
            $display("ramp_s = %g", ramp_s);
            $display("wake_us = %.4f", last_out_ns / 1000.0);
        end

        else begin
            $fatal(1, "model: unknown mode %s", mode);
        end
        $finish;
    end

endmodule
