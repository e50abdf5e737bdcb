* OTA noise in the integration-phase network, referred to a 0 V source in series with the OTA's INN pin

.include $ROOT/netlist/ota_bench.spice

* DEVICES UNDER TEST
* As in loopgain, the P half's Cs meets the OTA at INN and the N half's at INP. VNOISE sits between
* the P summing node and the INN pin, so every noise figure refers to the OTA's own input (R16).
xbias vdd 0 tail load cmfb pload vcn vcp bias
xota vdd 0 sum_n pin_n outp outn vcm cmfb_out cmfb_in tail load cmfb pload ota
vnoise pin_n sum_p dc 0 ac 1
vsupply vdd 0 {vdd}
vcm vcm 0 {common_mode_v}
* CMFB closed, as in first_integrator
vcmfb cmfb_out cmfb_in dc 0

* INTEGRATION-PHASE NETWORK, D HIGH, NOISELESS
* The network of loopgain with its capacitors, but each switch is a resistor with noisy=0 of the
* on-resistance its replica below reads at the operating point, and the 1 GOhm across Ci and the
* 1 MOhm reset path are noiseless too, so this network counts the noise of the OTA and the bias
* alone. In the tt schematic run the switches as noisy resistors raised the density at 1 MHz from
* 22.1 to 25.2 nV/rtHz, while the noise of the 1 GOhm and 1 MOhm paths moved no point by more than
* 0.2 percent, held by the OTA's gain. The kit's cap_cmim carries a series resistor, whose noise
* stays below 1e-4 of the density up to 100 MHz. The switches' own noise is read below, on copies
* of each side's Cs and switch cells.
vrefp refp 0 {refp_v}
rselect_p refp dac_p 1k noisy=0
rdac_p dac_p bottom_p 1k noisy=0
xcs_p top_p bottom_p network_cs
rsum_p top_p sum_p 1k noisy=0
xwiring_p sum_p 0 network_wiring
xci_p sum_p outp network_ci
rci_p sum_p outp 1g noisy=0
rdc_p sum_p vcm 1meg noisy=0
xload_p outp 0 network_load

vrefn refn 0 {refn_v}
rselect_n refn dac_n 1k noisy=0
rdac_n dac_n bottom_n 1k noisy=0
xcs_n top_n bottom_n network_cs
rsum_n top_n sum_n 1k noisy=0
xwiring_n sum_n 0 network_wiring
xci_n sum_n outn network_ci
rci_n sum_n outn 1g noisy=0
rdc_n sum_n vcm 1meg noisy=0
xload_n outn 0 network_load

* SAMPLED VOLTAGE
* When PH2 opens, Cs leaves the summing node's island with its own charge, so the integrator takes the
* voltage across Cs. It follows the summing node up to the corner of the switches and Cs. The summing
* node itself has not rolled off by 10 GHz, where the pair's induced gate noise holds its density.
bsample sample 0 v = v(top_n) - v(bottom_n) - v(top_p) + v(bottom_p)

* SWITCH REPLICAS
* Each switch cell of the network at its node's level, with its gates on, sees 1 mV across it from two
* sources, so its current gives its on-resistance. Their noise ends in the ideal sources and reaches
* no summing node.
xreplica_select_p refp replica_select_p 0 vdd vdd switch_refp
vreplica_select_p replica_select_p 0 {refp_v - 1m}
xreplica_dac_p refp replica_dac_p vdd 0 vdd 0 switch_tg
vreplica_dac_p replica_dac_p 0 {refp_v - 1m}
xreplica_select_n refn replica_select_n vdd 0 0 switch_refn
vreplica_select_n replica_select_n 0 {refn_v + 1m}
xreplica_dac_n refn replica_dac_n vdd 0 vdd 0 switch_tg
vreplica_dac_n replica_dac_n 0 {refn_v + 1m}
xreplica_sum vcm replica_sum vdd 0 vdd 0 switch_tg
vreplica_sum replica_sum 0 {common_mode_v - 1m}

* SWITCH NOISE
* Each side's Cs with its own switch cells on, apart from the OTA, as the integrator holds it when a
* phase ends. In phase 1 the input switch runs to an input at VCM and the top-plate switch to VCM. In
* phase 2 the D-selected switch and the PH2D gate run to the side's reference, and the summing-node
* gate to a summing node held at VCM, where the OTA's own share is counted above. The noise is read
* across the capacitance inside the kit's cap_cmim, past its series resistor, whose flat noise would
* add 5 percent to the integral up to 1 THz.
vswitch_input switch_input 0 {common_mode_v} ac 1
vswitch_vcm switch_vcm 0 {common_mode_v}
xphase1_input_p switch_input phase1_bottom_p vdd 0 vdd 0 switch_tg
xphase1_cs_p phase1_top_p phase1_bottom_p network_cs
xphase1_top_p switch_vcm phase1_top_p vdd 0 vdd 0 switch_tg
xphase1_input_n switch_input phase1_bottom_n vdd 0 vdd 0 switch_tg
xphase1_cs_n phase1_top_n phase1_bottom_n network_cs
xphase1_top_n switch_vcm phase1_top_n vdd 0 vdd 0 switch_tg

vswitch_refp switch_refp 0 {refp_v} ac 1
xphase2_select_p switch_refp phase2_dac_p 0 vdd vdd switch_refp
xphase2_dac_p phase2_dac_p phase2_bottom_p vdd 0 vdd 0 switch_tg
xphase2_cs_p phase2_top_p phase2_bottom_p network_cs
xphase2_sum_p phase2_top_p switch_vcm vdd 0 vdd 0 switch_tg
vswitch_refn switch_refn 0 {refn_v} ac 1
xphase2_select_n switch_refn phase2_dac_n vdd 0 0 switch_refn
xphase2_dac_n phase2_dac_n phase2_bottom_n vdd 0 vdd 0 switch_tg
xphase2_cs_n phase2_top_n phase2_bottom_n network_cs
xphase2_sum_n phase2_top_n switch_vcm vdd 0 vdd 0 switch_tg
* Cs alone, for the capacitance that kT/Cs takes
vcs_probe cs_probe 0 dc 0 ac 1
xcs_probe cs_probe 0 network_cs

* RUNNING-STATE HINT
* The hints of loopgain
.nodeset v(outp)={common_mode_v} v(outn)={common_mode_v} v(sum_p)={common_mode_v} v(sum_n)={common_mode_v} v(xota.sense)={common_mode_v}
+ v(xota.o1p)={vdd-0.95} v(xota.o1n)={vdd-0.95} v(xota.tail)=0.75 v(xota.tgate)=0.68 v(xota.tailm)=0.38
+ v(xota.ctail)=0.77 v(xota.cref)={vdd-0.95} v(xota.zp)={vdd-0.95} v(xota.zn)={vdd-0.95}
+ v(tail)=1.17 v(load)=0.8 v(cmfb)=0.73 v(pload)={vdd-0.95} v(cmfb_in)={vdd-0.95} v(cmfb_out)={vdd-0.95}
+ v(xbias.ng)=0.85 v(xbias.pg)={vdd-1.0} v(vcn)=1.5 v(vcp)={vdd-1.4} v(xbias.su)=0

* CURRENT TOLERANCE
* The 0.1 nA through the 1 GOhm paths, as in loopgain
.option abstol=1e-11

.control
set num_threads=1

* OPERATING POINT
op
let outp_v = v(outp)
let outn_v = v(outn)
echo outp_v = $&outp_v
echo outn_v = $&outn_v
if abs(outp_v - outn_v) > 0.1 | abs((outp_v + outn_v) / 2 - v(vcm)) > 0.1
  echo the outputs sit more than 0.1 V apart or away from VCM and no noise is read
  quit 1
end

* SWITCH RESISTANCES
let select_p_ohm = 1m / i(vreplica_select_p)
let dac_p_ohm = 1m / i(vreplica_dac_p)
let select_n_ohm = -1m / i(vreplica_select_n)
let dac_n_ohm = -1m / i(vreplica_dac_n)
let sum_ohm = 1m / i(vreplica_sum)
echo select_p_ohm = $&select_p_ohm
echo dac_p_ohm = $&dac_p_ohm
echo select_n_ohm = $&select_n_ohm
echo dac_n_ohm = $&dac_n_ohm
echo sum_ohm = $&sum_ohm
wrdata switches.txt select_p_ohm dac_p_ohm select_n_ohm dac_n_ohm sum_ohm
* A switch that is off or shorted is no network of the integrator
let least_ohm = min(min(min(select_p_ohm, dac_p_ohm), min(select_n_ohm, dac_n_ohm)), sum_ohm)
let most_ohm = max(max(max(select_p_ohm, dac_p_ohm), max(select_n_ohm, dac_n_ohm)), sum_ohm)
if least_ohm < 100 | most_ohm > 100k
  echo a switch reads below 100 Ohm or above 100 kOhm and no noise is read
  quit 1
end
alter rselect_p = $&select_p_ohm
alter rdac_p = $&dac_p_ohm
alter rsum_p = $&sum_ohm
alter rselect_n = $&select_n_ohm
alter rdac_n = $&dac_n_ohm
alter rsum_n = $&sum_ohm

* TRANSFERS FROM THE SERIES SOURCE
* The summing nodes give the loop, and the differential voltage across the two Cs gives what the
* integrator samples
ac dec 40 1 10g
let summing = v(sum_n, sum_p)
let sampled = v(sample)
wrdata transfer.txt summing sampled

* NOISE ACROSS CS
noise v(sample) vnoise dec 40 1 10g
setplot noise1
wrdata density.txt inoise_spectrum onoise_spectrum

* SWITCH NOISE ACROSS CS
* Each noise analysis leaves its densities in plot noiseN and its integrals in noiseN+1
noise v(xphase1_cs_p.xc.1, phase1_bottom_p) vswitch_input dec 40 1 100g
setplot noise3
wrdata phase1_p.txt onoise_spectrum
noise v(xphase1_cs_n.xc.1, phase1_bottom_n) vswitch_input dec 40 1 100g
setplot noise5
wrdata phase1_n.txt onoise_spectrum
noise v(xphase2_cs_p.xc.1, phase2_bottom_p) vswitch_refp dec 40 1 100g
setplot noise7
wrdata phase2_p.txt onoise_spectrum
noise v(xphase2_cs_n.xc.1, phase2_bottom_n) vswitch_refn dec 40 1 100g
setplot noise9
wrdata phase2_n.txt onoise_spectrum

* CS OF THE NETWORK
ac lin 1 1meg 1meg
let cs_pf = -imag(i(vcs_probe)) / (2 * pi * 1meg) * 1e12
echo cs_pf = $&cs_pf
.endc
.end
