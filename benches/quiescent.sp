* supply current of OTA, CMFB and bias from VDD, outputs held at the centre by a low-pass servo

.include $ROOT/netlist/ota_bench.spice

.param servo_hz=0.1
.param servo_gain=100
.csparam servo_tolerance_v=1m
* The CMFB amplifier's own offset moves the output common mode by 20 mV and more in some mismatch
* samples, so the check that guards against a latched state allows 0.1 V, as loopgain does
.csparam cm_tolerance_v=0.1

* DEVICES UNDER TEST
* Each block has its own supply source at the corner's VDD, so the current splits by block
xbias vdd_bias 0 tail load cmfb pload vcn vcp bias
xota vdd_ota 0 inp inn outp outn vcm cmfb_loop cmfb_loop tail load cmfb pload ota
vsupply_bias vdd_bias 0 {vdd}
vsupply_ota vdd_ota 0 {vdd}
vcm vcm 0 {common_mode_v}

* NEXT-STAGE LOAD
xload_p outp 0 network_load
xload_n outn 0 network_load

* SERVO
bservo_drive servo_drive 0 V = -servo_gain * v(outp, outn)
rservo servo_drive servo 1meg
cservo servo 0 {1 / (2 * 3.14159265 * servo_hz * 1meg)}
binp inp 0 V = v(vcm) + 0.25 * tanh(v(servo) / 0.5)
binn inn 0 V = v(vcm) - 0.25 * tanh(v(servo) / 0.5)

* RUNNING-STATE HINT
.nodeset v(outp)={common_mode_v} v(outn)={common_mode_v} v(xota.sense)={common_mode_v}
+ v(xota.o1p)={vdd-0.95} v(xota.o1n)={vdd-0.95} v(xota.tail)=0.75 v(xota.tgate)=0.68 v(xota.tailm)=0.38
+ v(xota.ctail)=0.77 v(xota.cref)={vdd-0.95} v(xota.zp)={vdd-0.95} v(xota.zn)={vdd-0.95}
+ v(tail)=1.17 v(load)=0.8 v(cmfb)=0.73 v(pload)={vdd-0.95} v(cmfb_loop)={vdd-0.95}
+ v(xbias.ng)=0.85 v(xbias.pg)={vdd-1.0} v(vcn)=1.5 v(vcp)={vdd-1.4} v(xbias.su)=0

.control
set num_threads=1
op
let miss_mv = abs(v(outp) - v(outn)) * 1000
let cm_miss_mv = abs((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
echo servo_miss_mv = $&miss_mv
echo cm_miss_mv = $&cm_miss_mv

* A current read with the outputs away from the centre is no quiescent figure
if miss_mv > servo_tolerance_v * 1000 | cm_miss_mv > cm_tolerance_v * 1000
  echo the outputs missed the centre by more than its tolerance and no current is printed
  quit 1
end
let bias_current_ua = -i(vsupply_bias) * 1e6
let ota_current_ua = -i(vsupply_ota) * 1e6
let supply_current_ua = bias_current_ua + ota_current_ua
echo bias_current_ua = $&bias_current_ua
echo ota_current_ua = $&ota_current_ua
echo supply_current_ua = $&supply_current_ua
.endc
.end
