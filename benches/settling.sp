* Full-scale steps of the switched integration network, from clocked starts, settled to 0.1 percent

.include $ROOT/netlist/ota_bench.spice
.include $ROOT/benches/settling_stimulus.spice

* STEP CONTROL
* The 1 ns limit and KLU were chosen once at tt after extraction against a run limited to 0.2 ns, which
* they follow within 0.1 ns and 0.1 percent at half the cost of the default solver (doc/ota.md, Settling).
* A 20 ns limit, where the truncation-error control alone sets the step, read 7.7 ns late.
.options klu
.param step_limit_ns=1
.csparam step_limit_ns={step_limit_ns}
.csparam stop_ns={stop_ns}
* A start away from the running state is no start of the integrator (design review, R21)
.csparam cm_tolerance_v=0.1
.csparam tail_least_v=0.3

* DEVICES UNDER TEST
* The P half's Cs meets the OTA at INN and the N half's at INP, as in loopgain. CMFB is closed, as in
* first_integrator.
xbias vdd 0 tail load cmfb pload vcn vcp bias
xota vdd 0 sum_n sum_p outp outn vcm cmfb_loop cmfb_loop tail load cmfb pload ota
vsupply vdd 0 {vdd}
vcm vcm 0 {common_mode_v}
vrefp refp 0 {refp_v}
vrefn refn 0 {refn_v}

* CLOCK DRIVERS
* Ideal phases on a clock supply of their own, scaled from the logic shapes of the stimulus
vclock vdd_clock 0 {vdd}
bph1 ph1 0 v = v(vdd_clock) * v(ph1_logic)
bph1b ph1b 0 v = v(vdd_clock) * (1 - v(ph1_logic))
bph1d ph1d 0 v = v(vdd_clock) * v(ph1d_logic)
bph1db ph1db 0 v = v(vdd_clock) * (1 - v(ph1d_logic))
bph2 ph2 0 v = v(vdd_clock) * v(ph2_logic)
bph2b ph2b 0 v = v(vdd_clock) * (1 - v(ph2_logic))
bph2d ph2d 0 v = v(vdd_clock) * v(ph2d_logic)
bph2db ph2db 0 v = v(vdd_clock) * (1 - v(ph2d_logic))
bd d 0 v = v(vdd_clock) * v(decision_logic)
bdb db 0 v = v(vdd_clock) * (1 - v(decision_logic))

* INPUT
binp inp 0 v = v(vcm) + v(input_diff) / 2
binn inn 0 v = v(vcm) - v(input_diff) / 2

* INTEGRATOR, P HALF
* Cs samples INP against VCM in phase 1 and takes REFP (D high) or REFN (D low) in phase 2
xinput_p inp bottom_p ph1d ph1db vdd 0 switch_tg
xtop_p vcm top_p ph1 ph1b vdd 0 switch_tg
xselect_pp refp dac_p db d vdd switch_refp
xselect_pn refn dac_p db d 0 switch_refn
xdac_p dac_p bottom_p ph2d ph2db vdd 0 switch_tg
xcs_p top_p bottom_p network_cs
xsum_p top_p sum_p ph2 ph2b vdd 0 switch_tg
xwiring_p sum_p 0 network_wiring
xci_p sum_p outp network_ci
xload_p outp 0 network_load

* INTEGRATOR, N HALF
* D high gives this half REFN
xinput_n inn bottom_n ph1d ph1db vdd 0 switch_tg
xtop_n vcm top_n ph1 ph1b vdd 0 switch_tg
xselect_np refp dac_n d db vdd switch_refp
xselect_nn refn dac_n d db 0 switch_refn
xdac_n dac_n bottom_n ph2d ph2db vdd 0 switch_tg
xcs_n top_n bottom_n network_cs
xsum_n top_n sum_n ph2 ph2b vdd 0 switch_tg
xwiring_n sum_n 0 network_wiring
xci_n sum_n outn network_ci
xload_n outn 0 network_load

* RESET
* Each Ci is shorted and each summing node has 1 MOhm to VCM until before the first clock, which gives
* state zero and keeps Newton off the operating point with the pair off (R21)
breset reset 0 v = v(vdd_clock) * v(reset_logic)
.model reset_switch sw vt={vdd / 2} vh=0 ron=100 roff=1e12
sreset_p sum_p outp reset 0 reset_switch
sreset_n sum_n outn reset 0 reset_switch
sclear_p sum_p clear_p reset 0 reset_switch
sclear_n sum_n clear_n reset 0 reset_switch
rclear_p clear_p vcm 1meg
rclear_n clear_n vcm 1meg

* RUNNING-STATE HINT
* The hints of loopgain
.nodeset v(outp)={common_mode_v} v(outn)={common_mode_v} v(sum_p)={common_mode_v} v(sum_n)={common_mode_v} v(xota.sense)={common_mode_v}
+ v(xota.o1p)={vdd-0.95} v(xota.o1n)={vdd-0.95} v(xota.tail)=0.75 v(xota.tgate)=0.68 v(xota.tailm)=0.38
+ v(xota.ctail)=0.77 v(xota.cref)={vdd-0.95} v(xota.zp)={vdd-0.95} v(xota.zn)={vdd-0.95}
+ v(tail)=1.17 v(load)=0.8 v(cmfb)=0.73 v(pload)={vdd-0.95} v(cmfb_loop)={vdd-0.95}
+ v(xbias.ng)=0.85 v(xbias.pg)={vdd-1.0} v(vcn)=1.5 v(vcp)={vdd-1.4} v(xbias.su)=0

.control
set num_threads=1

* STARTING POINT
* A start off the running state prints its guards and no transient runs, so the post script prints
* the failed step rather than voiding the run (R19). Newton lands on the state with the pair off at
* fast after extraction, with the 1 MOhm paths and the hints, so the operating point is searched by
* a pseudo-transient from the hints, which finds the running state at every corner.
* Skip Newton's first iteration too: after it failed on the tail fault's circuit, the pseudo-transient
* failed as well on some extractions and left no operating point.
let found = 0
optran 0 0 0 100n 10u 0
op
* A failed operating point leaves no node vectors, so found stays 0 and the start reads as none found
let found = length(v(vcm))
let held = 0
if found
  let output_cm_v = (v(outp) + v(outn)) / 2
  let output_dm_v = v(outp) - v(outn)
  let summing_cm_v = (v(sum_p) + v(sum_n)) / 2
  let tail_v = v(xota.tail)
  let vcm_v = v(vcm)
  echo start_output_cm_v = $&output_cm_v
  echo start_output_dm_v = $&output_dm_v
  echo start_summing_cm_v = $&summing_cm_v
  echo start_tail_v = $&tail_v
  if abs(output_cm_v - vcm_v) < cm_tolerance_v & abs(summing_cm_v - vcm_v) < cm_tolerance_v & abs(output_dm_v) < cm_tolerance_v & tail_v > tail_least_v
    let held = 1
  end
else
  echo the deck found no operating point and no transient runs
  let held = -1
  let output_cm_v = 0
  let output_dm_v = 0
  let summing_cm_v = 0
  let tail_v = 0
  let vcm_v = 0
end
* wrdata writes a vector of a plot of its own in full, one row a value. Each value goes in brackets,
* since compose reads "a -b" as a difference.
set start_plot = $curplot
set start_held = $&held
set start_output_cm = $&output_cm_v
set start_output_dm = $&output_dm_v
set start_summing_cm = $&summing_cm_v
set start_tail = $&tail_v
set start_vcm = $&vcm_v
setplot new
compose start values ($start_held) ($start_output_cm) ($start_output_dm) ($start_summing_cm) ($start_tail) ($start_vcm)
wrdata start.txt start
setplot $start_plot
if held < 1
  echo the start is off the running state and no transient runs
  quit 0
end

* STEPS
let tmax = step_limit_ns * 1e-9
let tstop = stop_ns * 1e-9
tran 0.1n $&tstop 0 $&tmax
let output_dm = v(outp) - v(outn)
let output_cm = (v(outp) + v(outn)) / 2
let summing_cm = (v(sum_p) + v(sum_n)) / 2
wrdata steps.txt output_dm output_cm summing_cm
.endc
.end
