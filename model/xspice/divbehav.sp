* divbehav: behavioural divide-by-32 of Roatix (XSPICE), for the behav bench only
*
* Not a design block: it stands for cmldiv2 + cmldiv2 + cml2cmos + tspcdiv8,
* fitted at the corner to their transistor benches. tdiv is the chain's delay
* from tp - tn rising through 0 to fb rising through vdd/2; trise and tfall are
* tspcdiv8's fb edges, 0-100 % of the ramp (a 10-90 % edge e is e/0.8 here).
.subckt divbehav tp tn fb fbb vdd vss rstb
+ params: tdiv=0.6n trise=40p tfall=40p vrst=0.6 vrw=0.02
* analog clock gate: x = (tp - tn) while rstb is high; -0.5 V (clock low) while
* it is low; s is a smooth step of width vrw around vrst (continuous model)
* Below vrst the whole /32 is held with fb at its level, unlike tspcdiv8, which
* resets only its /8. The bench holds rstb low from t = 0 (fb = 0) and releases it
* to set the starting phase. Release while tp - tn < 0, because a release while
* tp - tn > 0 counts that half cycle as an edge. fb first rises tdiv after the first
* tank rising crossing after the release, then every 32 crossings.
Bgate x 0 V = v(tp,tn) * (0.5 + 0.5 * tanh((v(rstb,vss) - vrst) / vrw))
+ - 0.25 * (1 - tanh((v(rstb,vss) - vrst) / vrw))
* Every XSPICE delay and ramp is set here, none left at the 1 ns default. The
* bridge and the counter take 1 ps each, XSPICE's smallest, and the delay element
* the rest (tdiv > max(trise, tfall)/2 + 3 ps). The adc_bridge sees a crossing at
* the first analog time point after it, up to one time step late, so the bench
* bounds the step near the crossings that make the fb edges it measures.
* in_low = in_high = 0: the clock is sign(tp - tn), no hysteresis, never UNKNOWN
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
