hurvane line regulation of Io and mirror drain margins
* ------------------------------------------------------------------------------
* line.sp: Io over supply, current-source saturation margins
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Supply, enable, code 0111
* en_start = 1 holds EN high for an operating point; 0 gives a wake at 1 us.
.param en_start = 1
vdd    vdd    0  {vdd}
ven    en_drv 0  pwl(0 {en_start*vdd} 1u {en_start*vdd} 1.01u {vdd})
ren    en_drv en 1k
vtrim0 drive0 0  {vdd}
vtrim1 drive1 0  {vdd}
vtrim2 drive2 0  {vdd}
vtrim3 drive3 0  0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include load.inc
.include nodeset.inc
.include vi_nodeset.inc

* Newton needs the iterations to reach the woken state
.options itl1=1000

* R2a is 35 units of 2.729 kOhm in the core
.csparam r2a       = 95.5e3

.control
setplot const
let io_supply = vector(3)*0
let alive = 1

* Supplies 2.7, 3.3, 3.6 V at indices 0, 1, 2
let index = 0
foreach level 2.7 3.3 3.6
  set tag = "3v3"
  if $level < 3
    set tag = "2v7"
  end
  if $level > 3.5
    set tag = "3v6"
  end
  alterparam vdd = $level

  * Operating point; a point that misses the woken state is taken from
  * the end of a wake transient instead.
  alterparam en_start = 1
  reset
  op
  let point_ok = 1
  let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
  if i_core < 1u
    let point_ok = 0
  end
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if abs(v(xdut.t$n)) > v(xdut.top)
      let point_ok = 0
    end
  end
  if point_ok > 0
    let const.io_supply[const.index] = i(vio)
    foreach device mp1 mp2 mp3 mp4
      let vds = abs(@m.xdut.xvi.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds])
      let vdsat = abs(@m.xdut.xvi.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      let margin = vds - vdsat
      echo "vdsat_margin_{$device}_{$tag}_v = $&margin"
    end
    let vds = abs(@m.xdut.xloop.xbias.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vds])
    let vdsat = abs(@m.xdut.xloop.xbias.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let margin = vds - vdsat
    echo "vdsat_margin_mpo_{$tag}_v = $&margin"
    let vds = abs(@m.xdut.xota.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vds])
    let vdsat = abs(@m.xdut.xota.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let margin = vds - vdsat
    echo "vdsat_margin_ota_mpb_{$tag}_v = $&margin"
  else
    alterparam en_start = 0
    reset
    tran 10n 40u
    let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
    meas tran io_end avg i(vio) from=35u to=40u
    meas tran i_core_end avg i_core from=35u to=40u
    if i_core_end < 1u
      let const.alive = 0
    end
    let const.io_supply[const.index] = io_end
    foreach device mp1 mp2 mp3 mp4
      let vds = abs(@m.xdut.xvi.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds])
      let vdsat = abs(@m.xdut.xvi.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      let margin = vds - vdsat
      echo "vdsat_margin_{$device}_{$tag}_v = $&margin"
    end
    let vds = abs(@m.xdut.xloop.xbias.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vds])
    let vdsat = abs(@m.xdut.xloop.xbias.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let margin = vds - vdsat
    echo "vdsat_margin_mpo_{$tag}_v = $&margin"
    let vds = abs(@m.xdut.xota.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vds])
    let vdsat = abs(@m.xdut.xota.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let margin = vds - vdsat
    echo "vdsat_margin_ota_mpb_{$tag}_v = $&margin"
  end
  let io_ua = const.io_supply[const.index]*1e6
  echo "io_{$tag}_ua = $&io_ua"
  let const.index = const.index + 1
end
setplot const

let reg_pct = abs(io_supply[2] - io_supply[0])/io_supply[1]*100
if alive > 0
  print reg_pct
end
.endc
.end
