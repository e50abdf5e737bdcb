* bias stand-in for the bench tests, ideal elements set by global .param values
*
* PARAMS
* core_v            v(nr) of the running core, V
* leakage           core level before the start, fraction of core_v
* start_supply      VDD at which the start timer begins, V
* settle_us         time from the timer's start to the step of the core, us
* approach_us       time constant of the core's approach after the step, us
* residual          shortfall of the running core, fraction of core_v
* residual_from     start of the shortfall on the timer, us
* residual_until    end of the shortfall on the timer, us
* core_supply_min   VDD at which the core has fallen by 1 percent, V
* tail_supply_min   VDD at which the tail output has fallen by 1 percent, V
* pload_supply_min  VDD at which the pload output has fallen by 1 percent, V
* tail_top          ITAIL voltage at which the tail output has fallen by 1 percent, V
* pload_bottom      IPLOAD voltage at which the pload output has fallen by 1 percent, V
* tail_error        shortfall of each output against its unit ratio, fraction
* load_error
* cmfb_error
* pload_error

.subckt bias VDD VSS ITAIL ILOAD ICMFB IPLOAD VCN VCP

* held() is 0.99 at a margin of 0 V, 1 from 50 mV up, and falls by 20 percent per volt below.
* The gentle slope moves the reading by 50 mV for each percent of a bench's threshold.
.func held(margin) {max(0, min(1, 0.99 + margin / 5))}

* START TIMER
* elapsed rises 1 V per us once VDD passes start_supply. In an operating point with the supply
* already up it sits at its 10 kV ceiling, so a constant supply finds the core long settled.
belapsed VSS elapsed I = 1u * u(v(VDD, VSS) - start_supply)
celapsed elapsed VSS 1p
relapsed elapsed VSS 10g

* CORE STATE
* Leakage until settle_us after the start, then the target, short by residual while the time
* since the start lies between residual_from and residual_until
bstate state VSS V = core_v * held(v(VDD, VSS) - core_supply_min) * (leakage + u(v(elapsed, VSS) - settle_us)
+ * (1 - residual * u(v(elapsed, VSS) - residual_from) * u(residual_until - v(elapsed, VSS)) - leakage))
rstate state smooth 1k
cstate smooth VSS {approach_us * 1e-9}

* CORE BRANCH
* The core resistor is the deck's own replica subcircuit, so the outputs mirror the very current
* that the deck computes from v(nr)
vcore VDD core_top 0
bcore core_top nr V = v(core_top, VSS) - v(smooth, VSS)
xcore nr VSS bias_core_resistor
bleft VDD VSS I = i(vcore)

* MIRROR OUTPUTS
* Unit ratios of the cell: tail 1, load 1, cmfb 0.5, pload 0.5
btail VDD ITAIL I = (1 - tail_error) * i(vcore) * held(v(VDD, VSS) - tail_supply_min) * held(tail_top - v(ITAIL, VSS))
bload VDD ILOAD I = (1 - load_error) * i(vcore)
bcmfb VDD ICMFB I = 0.5 * (1 - cmfb_error) * i(vcore)
bpload IPLOAD VSS I = 0.5 * (1 - pload_error) * i(vcore) * held(v(VDD, VSS) - pload_supply_min) * held(v(IPLOAD, VSS) - pload_bottom)

* INTERNAL NODES THE DECKS TOUCH
bng ng VSS V = 0.8 * v(smooth, VSS) / core_v
bpg pg VSS V = v(VDD, VSS) - v(smooth, VSS) / core_v
bsu su VSS V = v(VDD, VSS) * (1 - v(smooth, VSS) / core_v)
bvcn VCN VSS V = 1.5
bvcp VCP VSS V = max(0, v(VDD, VSS) - 1.5)
.ends
