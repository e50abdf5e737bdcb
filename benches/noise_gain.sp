* Gain from a slow sine in series with the OTA input to the modulator input, in the switched first integrator

.include $ROOT/netlist/ota_bench.spice

* CLOCK AND SINE
* The sine runs one period over the record, and every length is a count of clocks
.param clock_hz=2.048meg
.param cycles=256
.param noise_v=1m
.param noise_hz={clock_hz / cycles}
.csparam cycles={cycles}
.csparam clock_hz={clock_hz}
* Cs / Ci of the sizing table, 4 units against 16 of the same cap_cmim
.param cs_over_ci=0.25
.csparam cs_over_ci={cs_over_ci}

* DEVICES UNDER TEST
* The P half's Cs meets the OTA at INN, the N half's at INP through the sine
xbias vdd 0 tail load cmfb pload vcn vcp bias
xota vdd 0 inp sum_p outp outn vcm cmfb_loop cmfb_loop tail load cmfb pload ota
vsupply vdd 0 {vdd}
vcm vcm 0 {common_mode_v}
vnoise inp sum_n dc 0 sin(0 {noise_v} {noise_hz})
* Same sine a quarter period ahead, never connected to the circuit, for the quadrature projection
vquadrature quadrature 0 dc 0 sin(0 {noise_v} {noise_hz} 0 0 90)

* IDEAL CLOCK PHASES
* A period is 128 steps of the read grid. PH1 closes steps 0 to 56 and PH2 steps 64 to 120, and the
* bottom-plate phases open 2 steps after their top-plate phase.
.param period={1 / clock_hz}
.param edge=1n
vph1 ph1 0 pulse(0 {vdd} 0 {edge} {edge} {56 * period / 128 - edge} {period})
vph1d ph1d 0 pulse(0 {vdd} 0 {edge} {edge} {58 * period / 128 - edge} {period})
vph2 ph2 0 pulse(0 {vdd} {64 * period / 128} {edge} {edge} {56 * period / 128 - edge} {period})
vph2d ph2d 0 pulse(0 {vdd} {64 * period / 128} {edge} {edge} {58 * period / 128 - edge} {period})
* The reset ties each summing node to VCM and to its output until phase 1 of the first clock, since
* the summing nodes have no DC path. Across Ci alone, Newton finds the pair off and every node at ground.
vreset reset 0 pwl(0 {vdd} {144 * period / 128} {vdd} {144 * period / 128 + edge} 0)
.model ideal_switch sw vt={vdd / 2} vh=0 ron=1k roff=1e12

* INPUT AND DAC, D HIGH
* Each half's input sits at its DAC level, so no charge but the sine's moves the state
vinput_p input_p 0 {refp_v}
vinput_n input_n 0 {refn_v}
vrefp refp 0 {refp_v}
vrefn refn 0 {refn_v}

* INTEGRATOR, IDEAL SWITCHES
sinput_p input_p bottom_p ph1d 0 ideal_switch
sdac_p refp bottom_p ph2d 0 ideal_switch
xcs_p top_p bottom_p network_cs
stop_p top_p vcm ph1 0 ideal_switch
ssum_p top_p sum_p ph2 0 ideal_switch
xwiring_p sum_p 0 network_wiring
xci_p sum_p outp network_ci
sreset_p sum_p outp reset 0 ideal_switch
sclear_p sum_p vcm reset 0 ideal_switch
xload_p outp 0 network_load

sinput_n input_n bottom_n ph1d 0 ideal_switch
sdac_n refn bottom_n ph2d 0 ideal_switch
xcs_n top_n bottom_n network_cs
stop_n top_n vcm ph1 0 ideal_switch
ssum_n top_n sum_n ph2 0 ideal_switch
xwiring_n sum_n 0 network_wiring
xci_n sum_n outn network_ci
sreset_n sum_n outn reset 0 ideal_switch
sclear_n sum_n vcm reset 0 ideal_switch
xload_n outn 0 network_load

* RUNNING-STATE HINT
* The same levels as the loopgain bench, for the OTA's and the bias's inner nets
.nodeset v(outp)={common_mode_v} v(outn)={common_mode_v} v(sum_p)={common_mode_v} v(sum_n)={common_mode_v} v(xota.sense)={common_mode_v}
+ v(xota.o1p)={vdd-0.95} v(xota.o1n)={vdd-0.95} v(xota.tail)=0.75 v(xota.tgate)=0.68 v(xota.tailm)=0.38
+ v(xota.ctail)=0.77 v(xota.cref)={vdd-0.95} v(xota.zp)={vdd-0.95} v(xota.zn)={vdd-0.95}
+ v(tail)=1.17 v(load)=0.8 v(cmfb)=0.73 v(pload)={vdd-0.95} v(cmfb_loop)={vdd-0.95}
+ v(xbias.ng)=0.85 v(xbias.pg)={vdd-1.0} v(xbias.su)=0

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(sum_p) v(sum_n) v(quadrature)

* TRANSIENT ON THE READ GRID
* The reset opens in the first clock, so the record starts at clock 1 and its changes at clock 2
let period = 1 / clock_hz
let step = period / 128
let stop = (cycles + 2) * period
tran $&step $&stop 0 $&step
linearize v(outp) v(outn) v(inp) v(sum_p) v(sum_n) v(quadrature)
* A transient that stopped early leaves the record short, and an index past its end reads nothing
if length(v(outp)) < 128 * (cycles + 2) + 1
  echo the transient stopped before the last clock and no gain is read
  quit 1
end

* HELD OUTPUTS AT THE END OF EACH PHASE 2
* Step 120 of each clock, where PH2 starts to fall and the charge on Ci is final
let held = vector(cycles + 1)
let sine = vector(cycles + 1)
let node = vector(cycles + 1)
let cosine = vector(cycles + 1)
let least = 10
let most = -10
let n = 0
while n < cycles + 1
  let index = 128 * (n + 1) + 120
  let held[n] = v(outp)[index] - v(outn)[index]
  let sine[n] = v(inp)[index] - v(sum_n)[index]
  let node[n] = v(sum_p)[index] - v(sum_n)[index]
  let cosine[n] = v(quadrature)[index]
  let least = min(least, min(v(outp)[index], v(outn)[index]))
  let most = max(most, max(v(outp)[index], v(outn)[index]))
  let n = n + 1
end
echo output_least_v = $&least
echo output_most_v = $&most
if least < 0.85 | most > 2.45
  echo a held output left the swing of 0.85 V to 2.45 V and no gain is read
  quit 1
end

* SINE AT THE SUMMING NODES
* The OTA holds its pins together, so the summing nodes stand apart by the sine less the
* output over the OTA's gain. A ratio off 1 by more than 10 percent means the sine missed the pins.
let sine_now = sine[1, cycles]
let node_now = node[1, cycles]
let quadrature = cosine[1, cycles]
let power = mean(sine_now * sine_now)
if power = 0
  echo the sine source is zero and no gain is read
  quit 1
end
let pin_ratio = mean(node_now * sine_now) / power
echo pin_ratio = $&pin_ratio
if abs(pin_ratio - 1) > 0.1
  echo the sine does not reach the OTA's input pins and no gain is read
  quit 1
end

* PROJECTION ON THE SINE AND ITS QUADRATURE
* Each change of the held output is g Cs/Ci s[n] + h (s[n] - s[n-1]) + a constant drift, with s the
* summing nodes' difference. Taking s rather than the sine keeps the OTA's finite-gain leak, which
* lies in quadrature, out of h. Over one whole period the drift projects on neither the sine nor
* the cosine, and the two projections give g, the gain to the input, and h, the held output's
* direct term.
let change = held[1, cycles] - held[0, cycles - 1]
let node_step = node[1, cycles] - node[0, cycles - 1]
let a11 = cs_over_ci * mean(node_now * sine_now)
let a12 = mean(node_step * sine_now)
let a21 = cs_over_ci * mean(node_now * quadrature)
let a22 = mean(node_step * quadrature)
let b1 = mean(change * sine_now)
let b2 = mean(change * quadrature)
let determinant = a11 * a22 - a12 * a21
let noise_gain = (b1 * a22 - a12 * b2) / determinant
let direct_gain = (a11 * b2 - a21 * b1) / determinant
let residual = change - noise_gain * cs_over_ci * node_now - direct_gain * node_step
let drift_uv = mean(residual) * 1e6
let residual = residual - mean(residual)
let residual_uv = sqrt(mean(residual * residual)) * 1e6
echo noise_gain = $&noise_gain
echo direct_gain = $&direct_gain
echo drift_uv = $&drift_uv
echo residual_uv = $&residual_uv
.endc
.end
