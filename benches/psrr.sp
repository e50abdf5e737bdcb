* OTA supply and common-mode rejection at 10 kHz, with the CMFB closed and a low-pass servo at the centre

.include $ROOT/netlist/ota_bench.spice

* SERVO
* As in the openloop bench. At 10 kHz the servo still has a loop gain of a few, so every gain is
* read against the differential voltage at the OTA's input pins (design review, R18).
.param servo_hz=0.1
.param servo_gain=100
.csparam servo_tolerance_v=1m
* The CMFB amplifier's own offset moves the output common mode by 20 mV and more in some mismatch
* samples, so the check that guards against a latched state allows 0.1 V, as loopgain does
.csparam cm_tolerance_v=0.1
.csparam frequency_hz=10k

* DEVICES UNDER TEST
xbias vdd 0 tail load cmfb pload vcn vcp bias
xota vdd 0 inp inn outp outn vcm cmfb_loop cmfb_loop tail load cmfb pload ota
vsupply vdd 0 dc {vdd} ac 0
vcm vcm 0 {common_mode_v}

* NEXT-STAGE LOAD
xload_p outp 0 network_load
xload_n outn 0 network_load

* INPUT PINS
vstimulus stimulus 0 dc 0 ac 0
vcm_stimulus cm_stimulus 0 dc 0 ac 0
bservo_drive servo_drive 0 V = -servo_gain * v(outp, outn)
rservo servo_drive servo 1meg
cservo servo 0 {1 / (2 * 3.14159265 * servo_hz * 1meg)}
binp inp 0 V = v(vcm) + v(cm_stimulus) + 0.25 * tanh((v(servo) + v(stimulus)) / 0.5)
binn inn 0 V = v(vcm) + v(cm_stimulus) - 0.25 * tanh((v(servo) + v(stimulus)) / 0.5)

* RUNNING-STATE HINT
.nodeset v(outp)={common_mode_v} v(outn)={common_mode_v} v(xota.sense)={common_mode_v}
+ v(xota.o1p)={vdd-0.95} v(xota.o1n)={vdd-0.95} v(xota.tail)=0.75 v(xota.tgate)=0.68 v(xota.tailm)=0.38
+ v(xota.ctail)=0.77 v(xota.cref)={vdd-0.95} v(xota.zp)={vdd-0.95} v(xota.zn)={vdd-0.95}
+ v(tail)=1.17 v(load)=0.8 v(cmfb)=0.73 v(pload)={vdd-0.95} v(cmfb_loop)={vdd-0.95}
+ v(xbias.ng)=0.85 v(xbias.pg)={vdd-1.0} v(vcn)=1.5 v(vcp)={vdd-1.4} v(xbias.su)=0

* SOLVER
* KLU runs the three sweeps in half the time of the default solver, with the same figures to 0.002 dB
* on a mismatch sample at tt (doc/ota.md, section Supply and common-mode rejection)
.options klu

.control
set num_threads=1

* OPERATING POINT
op
let miss_mv = abs(v(outp) - v(outn)) * 1000
let cm_miss_mv = abs((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
let out_cm_v = (v(outp) + v(outn)) / 2
echo servo_miss_mv = $&miss_mv
echo cm_miss_mv = $&cm_miss_mv
echo out_cm_v = $&out_cm_v
if miss_mv > servo_tolerance_v * 1000 | cm_miss_mv > cm_tolerance_v * 1000
  echo the outputs missed the centre by more than its tolerance and no gain is printed
  quit 1
end

* DIFFERENTIAL GAIN
alter @vstimulus[acmag] = 1
ac lin 1 $&frequency_hz $&frequency_hz
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
set gain_re = $&gain_re
set gain_im = $&gain_im
let dm_gain_db = db(gain)
echo dm_gain_db = $&dm_gain_db

* INPUT COMMON MODE TO THE DIFFERENTIAL OUTPUT
* The servo's share, the gain times the differential input it drives, comes off first
alter @vstimulus[acmag] = 0
alter @vcm_stimulus[acmag] = 1
ac lin 1 $&frequency_hz $&frequency_hz
let gain = $gain_re + j($gain_im)
let input_cm = (v(inp) + v(inn)) / 2
let cm_to_dm = (v(outp) - v(outn) - gain * (v(inp) - v(inn))) / input_cm
let cm_to_dm_mag = mag(cm_to_dm)
if cm_to_dm_mag = 0
  echo the input common mode reached no differential output and the run is void
  quit 1
end
let cmrr_db = db(gain) - db(cm_to_dm)
echo cmrr_db = $&cmrr_db

* SUPPLY TO THE DIFFERENTIAL AND COMMON-MODE OUTPUT
* A response of exactly zero means the stimulus missed the cell, so the run is void (design review, R5)
alter @vcm_stimulus[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 $&frequency_hz $&frequency_hz
let gain = $gain_re + j($gain_im)
let supply_dm = (v(outp) - v(outn) - gain * (v(inp) - v(inn))) / v(vdd)
let supply_cm = (v(outp) + v(outn)) / 2 / v(vdd)
let supply_dm_mag = mag(supply_dm)
let supply_cm_mag = mag(supply_cm)
if supply_dm_mag = 0 | supply_cm_mag = 0
  echo a supply response is exactly zero, the stimulus missed the cell and the run is void
  quit 1
end
let supply_dm_db = db(supply_dm)
let supply_cm_db = db(supply_cm)
let psrr_db = db(gain) - db(supply_dm)
echo supply_dm_db = $&supply_dm_db
echo supply_cm_db = $&supply_cm_db
echo psrr_db = $&psrr_db
.endc
.end
