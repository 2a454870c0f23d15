// -----------------------------------------------------------------------------
// hurvane.sv: real-number model of the Hurvane current reference
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module hurvane (
    input  wire       EN,
    input  wire [3:0] TRIM,
    input  real       VDD,
    output real       IO
);

    // Corner and operating point
    parameter real corner_temperature_c  = 27.0;      // C
    parameter real corner_supply         = 3.3;       // V
    parameter real gate_line_drop        = 1.33;      // V, VDD less vg in the woken state

    // Start-up injector
    parameter real inject_current        = 35.0e-6;   // A
    parameter real vg_capacitance        = 3.5e-12;   // F

    // Core loop and the second-stage load filter
    parameter real core_unity_gain_hz    = 0.28e6;    // Hz
    parameter real core_phase_margin_deg = 58.0;      // degrees
    parameter real filter_time_constant  = 1.0e-6;    // s
    parameter real release_delay         = 0.0;       // s, trip to the load's release
    parameter real large_signal_ratio    = 1.0;       // loop speed far below the operating point

    // V-I loop
    parameter real vi_unity_gain_hz      = 5.6e6;     // Hz
    parameter real vi_phase_margin_deg   = 56.0;      // degrees

    // Vbg(T) = vbg_27 + vbg_tc1 (T - 27) + vbg_tc2 (T - 27)^2
    parameter real vbg_27                = 1.2;       // V
    parameter real vbg_tc1               = 0.0;       // V/C
    parameter real vbg_tc2               = 0.0;       // V/C^2
    parameter real top_offset            = 0.0;       // V, TOP less Vbg

    // String at code 0111: R(T) = string_resistance_27 (1 + tc1 (T - 27) + tc2 (T - 27)^2)
    parameter real string_resistance_27  = 75.0e3;    // Ohm
    parameter real string_tc1            = 0.0;       // 1/C
    parameter real string_tc2            = 0.0;       // 1/C^2
    parameter real trim_step_ratio       = 1.0197;    // Io ratio between neighbouring codes
    parameter real line_regulation       = 0.0;       // 1/V, relative Io change per volt

    // Integration step
    parameter real time_step             = 1.0e-9;    // s

    localparam real pi          = 3.14159265358979;
    localparam real centre_code = 7.0;

    // Temperature, set by a testbench between runs
    real temperature_c;

    // Loop constants from the crossover and the margin (two-pole loop)
    real zeta, natural_frequency, vi_zeta, vi_natural_frequency;

    // Wake state
    real vg, core, core_rate, vi_level, vi_rate, time_since_trip, inject_time;
    reg  injecting, tripped;

    // Damping of a two-pole loop from its phase margin, by bisection
    function real zeta_from_margin(input real margin_deg);
        real low, high, middle, margin;
        integer step;
        begin
            low  = 0.01;
            high = 2.0;
            for (step = 0; step < 60; step = step + 1) begin
                middle = 0.5 * (low + high);
                margin = 180.0 / pi * $atan(2.0 * middle /
                         $sqrt($sqrt(1.0 + 4.0 * middle ** 4) - 2.0 * middle ** 2));
                if (margin < margin_deg) low = middle;
                else high = middle;
            end
            zeta_from_margin = 0.5 * (low + high);
        end
    endfunction

    // Natural frequency (rad/s) of a two-pole loop from its crossover
    function real natural_from_crossover(input real unity_gain_hz, input real damping);
        natural_from_crossover = 2.0 * pi * unity_gain_hz
                                 / $sqrt($sqrt(1.0 + 4.0 * damping ** 4) - 2.0 * damping ** 2);
    endfunction

    // Static Io at a temperature, supply and code
    function real io_static(input real temp_c, input real supply, input integer code);
        real dt, vbg, resistance;
        begin
            dt         = temp_c - 27.0;
            vbg        = vbg_27 + vbg_tc1 * dt + vbg_tc2 * dt * dt;
            resistance = string_resistance_27 * (1.0 + string_tc1 * dt + string_tc2 * dt * dt);
            io_static  = (vbg + top_offset) / resistance
                         * trim_step_ratio ** (code - centre_code)
                         * (1.0 + line_regulation * (supply - corner_supply));
        end
    endfunction

    // Power-down state: vg at VDD, core and output off
    task power_down;
        begin
            vg              = VDD;
            core            = 0.0;
            core_rate       = 0.0;
            vi_level        = 0.0;
            vi_rate         = 0.0;
            time_since_trip = 0.0;
            inject_time     = 0.0;
            injecting       = 1'b0;
            tripped         = 1'b0;
            IO              = 0.0;
        end
    endtask

    initial begin
        temperature_c     = corner_temperature_c;
        zeta                 = zeta_from_margin(core_phase_margin_deg);
        natural_frequency    = large_signal_ratio * natural_from_crossover(core_unity_gain_hz, zeta);
        vi_zeta              = zeta_from_margin(vi_phase_margin_deg);
        vi_natural_frequency = natural_from_crossover(vi_unity_gain_hz, vi_zeta);
        power_down;
    end

    // The injection starts on EN rising
    always @(posedge EN) begin
        power_down;
        injecting = 1'b1;
    end

    always @(negedge EN) power_down;

    // Wake: injection into vg, then the core loop and the V-I loop
    real target, acceleration;
    always begin
        wait (EN);
        #(time_step * 1.0e9);
        if (EN) begin
            if (injecting) begin
                vg          = vg - inject_current / vg_capacitance * time_step;
                inject_time = inject_time + time_step;
                if (vg <= VDD - gate_line_drop) begin
                    injecting = 1'b0;
                    tripped   = 1'b1;
                end
            end

            if (tripped) begin
                // The second-stage load's filtered gate is still high at the
                // trip and holds the amplifier in saturation until it has
                // relaxed to its release level. The target then returns with
                // the filter's time constant.
                if (time_since_trip < release_delay) target = 0.0;
                else target = 1.0 - $exp(-(time_since_trip - release_delay) / filter_time_constant);
                acceleration    = natural_frequency ** 2 * (target - core)
                                  - 2.0 * zeta * natural_frequency * core_rate;
                core_rate       = core_rate + acceleration * time_step;
                core            = core + core_rate * time_step;
                time_since_trip = time_since_trip + time_step;
            end

            // TOP follows Vbg through the V-I loop, and the mirror passes no
            // negative current
            acceleration = vi_natural_frequency ** 2 * (core - vi_level)
                           - 2.0 * vi_zeta * vi_natural_frequency * vi_rate;
            vi_rate      = vi_rate + acceleration * time_step;
            vi_level     = vi_level + vi_rate * time_step;
            if (vi_level < 0.0) vi_level = 0.0;
            IO = vi_level * io_static(temperature_c, VDD, TRIM);
        end
    end

endmodule
