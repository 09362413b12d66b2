# Loop design

How the loop filter's gains, the loop benches' start and their time step were
chosen. Figures from runs name the run; the rest is the bang-bang picture of
`model/bbloop.py` (noiseless, no metastability), which only sizes gains.

## Signs

- The detector samples fb at the reference's rising edge. `early` (retimed on the
  falling edge, to the logic) is 1 when fb was already high: the DCO runs fast.
  `prop` (the SR latch, straight to the two prop units) is 1 when fb was late.
- Fine code up adds varactor capacitance and lowers the frequency; prop = 1 removes
  capacitance and raises it. The filter adds +D (D = +1 when early) to its integral.

## Loop picture

One step a reference cycle T = 8 ns; e is fb's edge minus the reference's (s):

    e[k+1] = e[k] - T * ( (c_lock - c[k]) * LSB + (prop[k] - 1/2) * P ) / f0

with the code c = round(integral) + kp * D[k-1] (one cycle of logic latency) and the
prop step P acting 0.2 ns after the edge (0.03 cycle). In tracking (kp = 0) the
loop settles into the period-2 limit cycle of prop: the phase ramps up and down by
P/f0 * T / 2 each cycle, a triangle of P/(2 f0) * T peak-to-peak. (The
architecture's "K = 0.6 ps" is the whole prop step over one cycle; since the
mean frequency sits between prop off and on, the triangle is half of it, 0.3 ps
for P = 0.3 MHz, and its sideband 6 dB below the architecture's -50 dBc.)

## Gains

Measured DCO gain at the lock band (blocks and loop benches, tt, schematic): one
fine LSB is about 0.30 MHz, so 0.6 ps of phase a cycle per LSB of frequency error.
The filter's gains are shifts (rtl/dlf.sv):

| gear | kp (LSB) | ki (LSB a cycle) | why |
|---|---|---|---|
| acquisition | 4 (R4's maximum) | 2^-1 | pulls a 4-LSB, 55-70 ps start in within about 60 cycles |
| tracking | 0 | 2^-5 | the integral follows drift; prop alone sets the limit cycle |

`python3 model/bbloop.py` prints the settling of that picture for starts of
+-55 to +-70 ps and +-4 LSB: 60 cycles at worst (LSB 0.3 MHz, prop 0.3 MHz; 58 with
prop 0.19 MHz). Acquisition lasts 60 cycles in the benches; the sequencer that
will shift gears in the product is not built yet, so the benches shift at a fixed
cycle.

## Start of the loop benches

- The code starts 4 LSB above the lock code (the DCO slow) found at the corner by
  `benches/dco.sp` at the loop bench's own time step.
- fb starts late by 110 ps against the reference at vdd/2. The detector balances
  with fb 25 to 50 ps late (its integration window; `bbpd_offset_ps` of the blocks
  bench), so the start is 60 to 85 ps from lock, and the loop bench prints the
  distance it really had (`e0_from_lock_ps`, which must be at least 50 ps).
  The code error and the phase error push the same way, the slower case of the two.
- A pre-run up to the first loop edge predicts fb's edge; nothing before that
  edge depends on the reference's delay, so the prediction is exact.

## Time step

ngspice's trap integrates an LC tank with a frequency error of about
-(2 pi f h)^2 / 12 at step h: 0.13 % at 5 ps, 0.21 % at 6.25 ps. A bench that
presets codes from DCO frequencies must measure them at its own step, so the loop
and ten benches characterise the DCO with the step they run at. The loop runs at
6.25 ps (40 steps a cycle) rather than 50 steps a cycle: about 600 PSP devices at
about 20 ms a step make the run an hour long at 50 steps (recorded in
doc/failures.md); the blocks bench keeps 4.5 ps for the datasheet's
frequencies.
