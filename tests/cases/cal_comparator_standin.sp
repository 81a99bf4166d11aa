Stand-in comparator for the cal comparator bench's reading
* Behavioural nodes under the names that the bench's control block reads. q rises when the
* level is above threshold_0 (chopper straight) or below threshold_1 (swapped), after
* decision_1mv + tau ln(1 mV / overdrive).

.param level = 0
.param chopped = 0
.param swapped = 0
.param strobed = 1

.param threshold_0 = 2.3m
.param threshold_1 = -1.9m
.param decision_1mv = 1.5n
.param tau = 0.2n
.param kick_above = 0.6m
.param kick_below = -0.4m
.param chop_share = 0.75
.param decides = 1
.param strobe_edge = 2.6n
.param strobe_swing = 1.2

* supplies and clock, as in the bench
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)

* share ends as the first rising clk comes, strobe from 2.6 to 7.4 ns, next share at 7.5 ns
vphi2 phi2 0 pwl(0 1.2 2.1n 1.2 2.15n 0 7.475n 0 7.525n 1.2)
vstrobe strobeb 0 pwl(0 1.2 {strobe_edge - 25p} 1.2 {strobe_edge + 25p} {1.2 - strobe_swing*strobed} 7.375n {1.2 - strobe_swing*strobed} 7.425n 1.2)
vchop chop 0 pwl(0 {1.2*chopped} 2.4n {1.2*chopped} 2.5n {1.2*swapped})

* decision and its time
.param threshold = {chopped ? threshold_1 : threshold_0}
.param q_high = {chopped ? (level < threshold_1) : (level > threshold_0)}
.param overdrive = {abs(level - threshold)}
bdecision tdecision 0 v = {strobe_edge + decision_1mv} + {tau}*ln(1m/{overdrive})
bq q 0 v = {1.2*q_high*decides*strobed}*max(0, min(1, (time - v(tdecision))/200p + 0.5))

* pair: the level, the strobe's kick once decided, the share of the level lost at a swap
.param kick = {level > threshold ? kick_above : kick_below}
bpair pair 0 v = {level} + {kick*strobed}*(time > 6.5n) - {chop_share*level*(swapped - chopped)}*(time > 2.6n)
boutp outp 0 v = 0.34 + v(pair)/2
boutn outn 0 v = 0.34 - v(pair)/2
