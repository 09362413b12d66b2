* divbehav: behavioural divide-by-32 of Roatix (XSPICE) for the `behav` bench.
* Stands for cmldiv2 + cmldiv2 + cml2cmos + tspcdiv8, fitted at the corner to
* their transistor benches: tdiv is the transistor chain's delay from the tank
* crossing (tp - tn rising through 0) to fb rising through vdd/2; trise/tfall
* are tspcdiv8's fb edges (0-100 % of the linear ramp; a 10-90 % edge e is
* e/0.8 here).
*
* Ports: tp tn fb fbb vdd vss rstb
*   tp, tn   tank (differential, any common mode): the clock is sign(tp - tn),
*            threshold 0 V differential, no hysteresis (adc_bridge with
*            in_low = in_high = 0; an UNKNOWN state can't occur).
*   fb, fbb  divided clock and its complement, vss to vdd (they follow the
*            supply pins), duty 50 % (16 tank cycles high, 16 low).
*   rstb     analog; below vrst (default vdd/2 against vss) the count is HELD:
*            the tank clock is gated off before the counter, so fb keeps its
*            level. The bench holds rstb low from t = 0 (count 0, fb = 0) and
*            releases it to set the starting phase: d_fdiv starts its cycle
*            with the high half, so fb first rises tdiv after the FIRST tank
*            rising crossing after rstb passes vrst, then every 32 crossings.
*            (The gate is analog and smooth: a release while tp - tn > 0 counts
*            that half cycle as an edge; release while tp - tn < 0.)
*            Unlike tspcdiv8 (synchronous reset of the /8 only), the whole /32
*            is held; only the starting phase is set this way.
*
* Timing: every XSPICE delay and ramp is set here (none is left at the 1 ns
* default). The bridge and the counter take 1 ps each (XSPICE's smallest); the
* delay element takes the rest, so fb and fbb cross vdd/2 tdiv after the first
* analog time point past the tank crossing (rising: tdiv - trise/2 - 2 ps to
* the start of the ramp; falling: tdiv - tfall/2 - 2 ps; needs tdiv >
* max(trise, tfall)/2 + 3 ps). XSPICE events are exact in time and force no
* analog time point of their own (the dac_bridge ramps do), so the counter's
* events cost nothing; the error is the adc_bridge's: it sees the crossing at
* the first analog time point after it, up to one time step late. The bench
* bounds the step near the crossings that make the fb edges it measures.
*
* Not a design block: an ideal model for the bench only (the behavioural run of
* use case 1); no part of the IP.
*
.subckt divbehav tp tn fb fbb vdd vss rstb
+ params: tdiv=0.6n trise=40p tfall=40p vrst=0.6 vrw=0.02
* analog clock gate: x = (tp - tn) while rstb is high; -0.5 V (clock low) while
* it is low; s is a smooth step of width vrw around vrst (continuous model)
Bgate x 0 V = v(tp,tn) * (0.5 + 0.5 * tanh((v(rstb,vss) - vrst) / vrw))
+ - 0.25 * (1 - tanh((v(rstb,vss) - vrst) / vrw))
Aclk [x] [clkd] adc_dco
.model adc_dco adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
* divide by 32: high for 16 input cycles, starts at count 0 with the output low
Adiv clkd divd fdiv32
.model fdiv32 d_fdiv(div_factor=32 high_cycles=16 i_count=0
+ rise_delay=1p fall_delay=1p freq_in_load=0)
* the chain's delay (fitted) less the 2 ps above and half the output ramp
Adel divd fbd dly
.model dly d_buffer(rise_delay={tdiv-trise/2-2p} fall_delay={tdiv-tfall/2-2p}
+ input_load=0)
* output stage: 0..1 V ramps, then scaled to the supply pins
Adac [fbd] [fbx] dac_fb
.model dac_fb dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise={trise} t_fall={tfall})
Bfb fb vss V = v(fbx) * v(vdd,vss)
Bfbb fbb vss V = (1 - v(fbx)) * v(vdd,vss)
.ends divbehav
