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
* startup           1 with the start-up, 0 without it
* startup_us        time from the release of a held core to its step, us
* held_residual     shortfall of a held core once it runs, fraction of core_v
*
* The last three keep the defaults below unless a .param after the stand-in's include sets them.

.param startup=1 startup_us=0 held_residual=0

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

* ZERO-CURRENT STATE
* In every operating point NG, PG and VCP stand at their running levels, so only a .ic finds NG
* low and PG and VCP high there. hold keeps what the operating point found through the run.
bng ng_drive VSS V = time > 0 ? 0.8 * v(smooth, VSS) / core_v : 0.8
rng ng_drive ng 1k
bpg pg_drive VSS V = time > 0 ? v(VDD, VSS) - v(smooth, VSS) / core_v : v(VDD, VSS) - 1
rpg pg_drive pg 1k
bvcp vcp_drive VSS V = max(0, v(VDD, VSS) - 1.5)
rvcp vcp_drive VCP 1k
bhold hold_drive VSS V = time > 0 ? 0 : u(0.4 - v(ng, VSS)) * u(v(pg, VSS) - v(VDD, VSS) + 0.5) * u(v(VCP, VSS) - v(VDD, VSS) + 0.5)
rhold hold_drive hold 1k
chold hold VSS 1

* CORE STATE
* Leakage until settle_us after the start, then the target, short by residual while the time
* since the start lies between residual_from and residual_until. A held core ignores the timer.
* It steps startup_us after its release with the start-up and stays at leakage without it.
bstep step VSS V = (1 - v(hold, VSS)) * u(v(elapsed, VSS) - settle_us)
+ + v(hold, VSS) * startup * (time > startup_us * 1e-6 ? 1 : 0)
bshortfall shortfall VSS V = (1 - v(hold, VSS)) * residual * u(v(elapsed, VSS) - residual_from) * u(residual_until - v(elapsed, VSS))
+ + v(hold, VSS) * held_residual
bstate state VSS V = core_v * held(v(VDD, VSS) - core_supply_min) * (leakage + v(step, VSS) * (1 - v(shortfall, VSS) - leakage))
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
bsu su VSS V = v(VDD, VSS) * (1 - v(smooth, VSS) / core_v)
bvcn VCN VSS V = 1.5
.ends
