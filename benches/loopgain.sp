* OTA loop gain in the integration-phase network by Tian's double injection, differential and common mode

.include $ROOT/netlist/ota_bench.spice

* DEVICES UNDER TEST
* The P half's Cs samples INP in phase 1 and meets the OTA at INN, the N half's meets it at INP
xbias vdd 0 tail load cmfb pload vcn vcp bias
xota vdd 0 sum_n sum_p outp outn vcm cmfb_out cmfb_in tail load cmfb pload ota
vsupply vdd 0 {vdd}
vcm vcm 0 {common_mode_v}

* INTEGRATION-PHASE NETWORK, D HIGH
* Cs and Ci follow the model's sizing table, which chose a1 = 1/4 (Ci = 4 pF, "Modulator model and
* the sizing of our point", Our point). The plan's Operation section and this bench's work order
* still give Ci = 3 pF, the a1 = 1/3 that the plan had chosen before the model ran.
* Each Ci carries 1 GOhm so that the summing nodes find their DC level (design review, R17).
* Each summing node also has 1 MOhm to VCM, which stands for the phase-1 reset of the integrator.
* Without it the operating point has a second solution, pair off and both outputs at ground, which
* Newton finds at every corner. It also holds the summing nodes' common mode off the outputs' below
* its 30 kHz corner. There the OTA's input-to-output common-mode gain with the CMFB open (39 dB at
* slow after extraction) would otherwise turn the CM return ratio's sign, a loop that the reset
* breaks every clock in the integrator. The crossovers lie more than two decades above the corner.
vrefp refp 0 {refp_v}
xselect_p refp dac_p 0 vdd vdd switch_refp
xdac_p dac_p bottom_p vdd 0 vdd 0 switch_tg
xcs_p top_p bottom_p network_cs
xsum_p top_p sum_p vdd 0 vdd 0 switch_tg
xwiring_p sum_p 0 network_wiring
xci_p sum_p net_p network_ci
rci_p sum_p net_p 1g
rdc_p sum_p vcm 1meg
xload_p net_p 0 network_load

vrefn refn 0 {refn_v}
xselect_n refn dac_n vdd 0 0 switch_refn
xdac_n dac_n bottom_n vdd 0 vdd 0 switch_tg
xcs_n top_n bottom_n network_cs
xsum_n top_n sum_n vdd 0 vdd 0 switch_tg
xwiring_n sum_n 0 network_wiring
xci_n sum_n net_n network_ci
rci_n sum_n net_n 1g
rdc_n sum_n vcm 1meg
xload_n net_n 0 network_load

* RUNNING-STATE HINT
* Newton otherwise may settle with the pair off and both outputs at a rail, a state the phase-1
* reset of the real integrator never lets stand, so the OTA's inner nodes get their running levels too
.nodeset v(outp)={common_mode_v} v(outn)={common_mode_v} v(sum_p)={common_mode_v} v(sum_n)={common_mode_v} v(xota.sense)={common_mode_v}
+ v(xota.o1p)={vdd-0.95} v(xota.o1n)={vdd-0.95} v(xota.tail)=0.75 v(xota.tgate)=0.68 v(xota.tailm)=0.38
+ v(xota.ctail)=0.77 v(xota.cref)={vdd-0.95} v(xota.zp)={vdd-0.95} v(xota.zn)={vdd-0.95}
+ v(tail)=1.17 v(load)=0.8 v(cmfb)=0.73 v(pload)={vdd-0.95} v(cmfb_in)={vdd-0.95} v(cmfb_out)={vdd-0.95}
+ v(xbias.ng)=0.85 v(xbias.pg)={vdd-1.0} v(vcn)=1.5 v(vcp)={vdd-1.4} v(xbias.su)=0

* CURRENT TOLERANCE
* Newton at slow never settles the 0.1 nA through the 1 GOhm paths at the default 1 pA abstol, and
* its transient fallback stops before the summing nodes have settled
.option abstol=1e-11

* DIFFERENTIAL PROBE AT THE OTA OUTPUTS
* The N side is injected in antiphase, so no common mode enters
vprobe_p outp net_p dc 0 ac 0
vprobe_n outn net_n dc 0 ac 0 180
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0 180

* COMMON-MODE PROBE BETWEEN CMFB_OUT AND CMFB_IN
vprobe_cm cmfb_out cmfb_in dc 0 ac 0
iprobe_cm 0 cmfb_out dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
* A loop read around a latched state is no figure of the OTA, so the run stops with an error
* unless both outputs sit within 0.1 V of each other and of VCM
op
let outp_v = v(outp)
let outn_v = v(outn)
echo outp_v = $&outp_v
echo outn_v = $&outn_v
if abs(outp_v - outn_v) > 0.1 | abs((outp_v + outn_v) / 2 - v(vcm)) > 0.1
  echo the outputs sit more than 0.1 V apart or away from VCM and no loop gain is read
  quit 1
end

* DIFFERENTIAL VOLTAGE AND CURRENT INJECTION
* Each side is injected with 1 in antiphase, so the halved differences are the quantities of one
* half circuit under a unit injection, as Tian's formula takes them
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
ac dec 40 0.01 10g
let voltage_vx = (v(outp) - v(outn)) / 2
let voltage_ip = (i(vprobe_p) - i(vprobe_n)) / 2
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 0.01 10g
let current_vx = (v(outp) - v(outn)) / 2
let current_ip = (i(vprobe_p) - i(vprobe_n)) / 2
* Tian's loop gain from the voltage run (vx1, ip1) and the current run (vx2, ip2), with vx the OTA
* side of the break and ip the probe current into the network: T = -1 / (1 - 1 / (2 (ip1 vx2 -
* vx1 ip2) + vx1 + ip2)). The voltage runs are the deck's first and third ac plots, ac1 and ac3.
let loop = -1 / (1 - 1 / (2 * (ac1.voltage_ip * current_vx - ac1.voltage_vx * current_ip) + ac1.voltage_vx + current_ip))
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi

* DIFFERENTIAL MARGINS
* A loop that is not negative at 10 mHz, the sweep's first point, never rises above unity gain or
* does not end below it at 10 GHz has no margin, and the run stops with an error. The loop may start
* below unity, since the reset path leaves a DC loop of A0 / 1001. Every check passes only on a
* value that exists.
let last = length(loop_db) - 1
if abs(loop_phase[0]) < 90 & vecmax(loop_db) > 0 & loop_db[last] < 0
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase at=crossover_hz
  let phase_margin_deg = 180 + crossover_phase
  let crossover_mhz = crossover_hz / 1e6
  echo phase_margin_deg = $&phase_margin_deg
  echo crossover_mhz = $&crossover_mhz
else
  echo the differential loop is not negative at 10 mHz or does not cross unity gain
  quit 1
end

* GAIN MARGIN
* The gain margin exists only where the phase reaches -180 degrees inside the sweep. Otherwise
* the deck prints the least phase of the sweep and no gain margin, since none was measured.
if vecmin(loop_phase) < -180
  meas ac phase_crossover_hz when loop_phase=-180 fall=1
  meas ac phase_crossover_db find loop_db at=phase_crossover_hz
  let gain_margin_db = -phase_crossover_db
  let phase_crossover_mhz = phase_crossover_hz / 1e6
  echo gain_margin_db = $&gain_margin_db
  echo phase_crossover_mhz = $&phase_crossover_mhz
else
  let least_phase_deg = vecmin(loop_phase)
  echo least_phase_deg = $&least_phase_deg
  echo the phase stays above -180 degrees up to 10 GHz and no gain margin is printed
end

* COMMON-MODE VOLTAGE AND CURRENT INJECTION
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_cm[acmag] = 1
ac dec 40 0.01 10g
let voltage_vx = v(cmfb_out)
let voltage_ip = i(vprobe_cm)
alter @vprobe_cm[acmag] = 0
alter @iprobe_cm[acmag] = 1
ac dec 40 0.01 10g
let current_vx = v(cmfb_out)
let current_ip = i(vprobe_cm)
let loop = -1 / (1 - 1 / (2 * (ac3.voltage_ip * current_vx - ac3.voltage_vx * current_ip) + ac3.voltage_vx + current_ip))
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi

* COMMON-MODE MARGIN
let last = length(loop_db) - 1
if abs(loop_phase[0]) < 90 & vecmax(loop_db) > 0 & loop_db[last] < 0
  meas ac cm_crossover_hz when loop_db=0 fall=1
  meas ac cm_crossover_phase find loop_phase at=cm_crossover_hz
  let cm_phase_margin_deg = 180 + cm_crossover_phase
  let cm_crossover_mhz = cm_crossover_hz / 1e6
  echo cm_phase_margin_deg = $&cm_phase_margin_deg
  echo cm_crossover_mhz = $&cm_crossover_mhz
else
  echo the common-mode loop is not negative at 10 mHz or does not cross unity gain
  quit 1
end
.endc
.end
