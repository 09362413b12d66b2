# Corner crossings

The three sign-off corners put every device at one side of its range: slow is
ss transistors at 1.14 V and 125 °C with resistors, capacitors and bipolars at
wcs, fast is ff at 1.26 V and -40 °C with them at bcs. The ranges of the
specification (1.2 V ±5 %, -40 to 125 °C) also allow the crossings below, so
each block's shortest bench is run once at each of them, outside CI. The
`blocks` bench covers every block but the duty-cycle corrector and its sensor,
and the `dcc` bench covers those two and cmlbuf.

| crossing | transistors | supply (V) | temperature (°C) | res, cap, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs |
| fast_hot | ff | 1.14 | 125 | bcs |
| tt_pas_slow | tt | 1.20 | 27 | wcs |
| tt_pas_fast | tt | 1.20 | 27 | bcs |
| slow_pas_fast | ss | 1.14 | 125 | bcs |
| fast_pas_slow | ff | 1.26 | -40 | wcs |

The last two are the slow and fast corners with their passives swapped.

## Running them

    make crossings CROSSINGS_REF=<spec folder of a sign-off run>

The target runs `signoff sim` on `benches/crossings.toml` at each crossing, the
`blocks` bench into `build/crossings/NAME/blocks` and the `dcc` bench with two
mismatch samples into `build/crossings/NAME/dcc`, three crossings side by side
on one core each. `benches/crossings.py` then writes
`build/crossings/summary.md`: every figure below, signoff's verdict on each row
at each crossing, and what a bench did not print. With `CROSSINGS_REF` it puts
tt, slow and fast of that run beside the crossings, its dcc figures taken from
the same two sample numbers. The target fails while a row misses or a bench
stops at any crossing. The whole run takes about 46 minutes on three cores.

The configuration lives outside `signoff/` because CI runs `signoff run` on
every configuration there. It includes the locked limits, so signoff judges
the rows at each crossing exactly as at the three corners.

The configuration includes `signoff/roatix.toml`, so each crossing runs the
sign-off's own benches under its own name. The benches take the logic's Liberty
corner from the crossing's process (ss as slow, ff as fast), since the kit has
Liberty only at tt, slow and fast, and the random jitter estimate is made
wherever the transistors are tt. The edge bench's rows carry their own
temperatures and 1.14 V, so at a crossing it runs at the crossing's process and
passives at those three points.

## Results

Run C4 takes two of the six crossings, slow_cold and fast_hot, on the tree of
0bf209c (the limited clock at the serializer, the model on the toggled prop step),
2026-12-24, 01:22 to about 02:15 UTC, by hand with the commands of `make
crossings` but two workers a bench (ROATIX_JOBS=2), beside three `make track`
runs. `benches/crossings.py build/crossings slow_cold fast_hot` wrote the table.
Every block row is met at both. One dcc sample stopped on a bench limit: at
slow_cold, sample 1, the comparator's threshold (-7.38 mV) put one chop state's
flip at 58 % in below code -32, the end of the bench's walk window for 58 %
(`WINDOW` in `benches/dcc.py`), so the bench stopped without a figure (sample 2:
duty error after trim 0.1380 %, its 58 % flips at -20.4 and -31.5). It stands in `signoff/pending`
(`crossing_slow_cold_dcc_window`). The other four crossings were not run again
on this tree.

| figure | kind | slow_cold | fast_hot |
|---|---|---|---|
| DCO lowest frequency (GHz) | schematic | 3.52108 | 3.74714 |
| DCO highest frequency (GHz) | schematic | 4.16060 | 4.38821 |
| smallest band overlap (band) | schematic | 0.3746 | 1.6750 |
| its band pair, lower band | schematic | 0 | 0 |
| band step at band 0 (MHz) | schematic | 13.3194 | 12.9949 |
| fine LSB at band 0 (MHz) | schematic | 0.2861 | 0.5431 |
| fine range (bands) | schematic | 1.375 | 2.675 |
| prop over quarter unit | schematic | 3.500 | 3.534 |
| lock band | schematic | 12 | 34 |
| lock fine code | schematic | 41.63 | 28.81 |
| tank amplitude at band 0 (V peak) | schematic | 1.0140 | 1.0331 |
| DCO start-up margin at rest, bands 0, 31, 63 | schematic | 2.9139 | 3.0483 |
| cold lock (us) | model | 31.486 | 29.734 |
| deterministic jitter (ps p-p) | model | 0.6180 | 1.0337 |
| reference spur (dBc) | model | -53.83 | -49.93 |
| both dividers divide at 4.0 GHz | schematic | 1 | 1 |
| both dividers divide at 3.45 GHz | schematic | 1 | 1 |
| both dividers divide at 4.6 GHz | schematic | 1 | 1 |
| first divider's highest frequency (GHz) | schematic | 6 | 5 |
| second divider's hold gm*R at a 70 mV clock | schematic | 2.5135 | 1.8659 |
| the same with gds | schematic | 2.1572 | 1.476 |
| second divider's smallest dividing clock (mV p-p) | schematic | 32.335 | 50.952 |
| divider swings at 4.0 GHz, first (mV) | schematic | 279.76 | 218.43 |
| divider swings at 4.0 GHz, second (mV) | schematic | 249.01 | 206.09 |
| divider swings at 4.6 GHz, first (mV) | schematic | 249.31 | 183.78 |
| divider swings at 4.6 GHz, second (mV) | schematic | 222.03 | 173.41 |
| cml2cmos duty at 1.0 GHz (%) | schematic | 48.803 | 50.398 |
| cml2cmos duty at 1.15 GHz (%) | schematic | 47.753 | 50.374 |
| cml2cmos first-stage gain at 1.15 GHz | schematic | 2.5013 | 2.5635 |
| cml2cmos delay (ps) | schematic | 535.15 | 287.08 |
| tspcdiv8 reset_ok | schematic | 1 | 1 |
| tspcdiv8 fb ratio | schematic | 8 | 8 |
| tspcdiv8 cnt ratio | schematic | 4 | 4 |
| divider chain fb period (ns) | schematic | 8.0001 | 8 |
| refbuf duty (%) | schematic | 50.084 | 50.068 |
| refbuf delay (ps) | schematic | 138.21 | 88.713 |
| bias current (uA) | schematic | 200.32 | 238.81 |
| bias replica swing (mV) | schematic | 342.63 | 349.25 |
| cmlbuf swing (mV p-p) | schematic | 672.07 | 564.94 |
| detector balance offset (ps) | schematic | 46.8 | 31.72 |
| detector metastability tau (ps) | schematic | 145.1 | 35.54 |
| duty error after trim (%) | schematic | none | 0.6729 |
| duty after trim, 42 % in (%) | schematic | 49.7674 to 50.1380 | 49.3271 to 49.7899 |
| duty after trim, 50 % in (%) | schematic | 49.7478 to 50.0394 | 49.7213 to 50.0641 |
| duty after trim, 58 % in (%) | schematic | none | 49.6852 to 50.0821 |
| code of 50 % crossing duty, 42 % in | schematic | 18.698 to 21.394 | 8.461 to 9.566 |
| code of 50 % crossing duty, 50 % in | schematic | -6.363 to -2.420 | -3.118 to -2.029 |
| code of 50 % crossing duty, 58 % in | schematic | none | -15.326 to -14.332 |
| flip-code distance, 42 % in | schematic | 12 | 8 |
| flip-code distance, 58 % in | schematic | none | 7 |
| searches out of reach, 42 % in | schematic | 0 | 0 |
| searches out of reach, 50 % in | schematic | 0 | 0 |
| searches out of reach, 58 % in | schematic | none | 0 |
| smallest trim step (%) | schematic | none | -1.1733 |
| largest trim step (%) | schematic | none | 1.8359 |
| serializer clock swing (mV p-p) | schematic | 647.6 to 653.0 | 536.4 to 552.3 |

| figure | kind | slow_cold | fast_hot |
|---|---|---|---|
| edge: DCO start-up margin at rest | schematic | 2.3178 | 3.0483 |
| edge: DCO settled amplitude, smallest (V) | schematic | 0.7721 | 0.8613 |
| edge: divider chain errors at 3.45, 4.0, 4.6 GHz | schematic | 0 | 0 |

Run C3 is `make crossings`' commands (`build/core/cross.sh`, six crossings at
once on one core each, outside the repository) of 2026-12-23, 00:15 to about
01:25 UTC, on the tree of 83ef057 (the NMOS-only DCO core, l=0.14u varactors), with
three loop benches by hand beside it. Three bench stops of the run were bench
limits, mended after it and the affected benches rerun at that crossing on the
mended tree (blocks on e0e1140, edge on 1eefb99): at slow_cold the detector's characterisation
needed 1.63 ns of resolution past its 1.6 ns grid (rerun: tau 145.1 ps), at
tt_pas_fast the noise bench lost a bias point to ngspice's reading of a negative
value (rerun: random jitter 0.103 ps rms), and at tt_pas_slow, -40 °C the edge
bench's amplitude deck stopped on a singular first Newton step (rerun: margin
2.8475, amplitude 0.8066 V, chain 0 errors). Every block figure is schematic
with the bank extracted, the cold lock, jitter and spur are model figures, the
duty is schematic with mismatch (samples 1 and 2), and the edge figures are the
worst of the crossing's process and passives at 1.14 V and -40, 27, 125 °C.
`benches/crossings.py` wrote the table (`build/crossings/summary.md`).

| figure | kind | slow_cold | fast_hot | tt_pas_slow | tt_pas_fast | slow_pas_fast | fast_pas_slow |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | schematic | 3.52112 | 3.74718 | 3.50861 | 3.76082 | 3.77763 | 3.49196 |
| DCO highest frequency (GHz) | schematic | 4.16072 | 4.38828 | 4.16150 | 4.39930 | 4.40815 | 4.15023 |
| smallest band overlap (band) | schematic | 0.3731 | 1.6777 | 0.9300 | 1.2023 | 0.7619 | 1.4059 |
| fine range (bands) | schematic | 1.373 | 2.678 | 1.930 | 2.202 | 1.762 | 2.406 |
| prop over quarter unit | schematic | 3.500 | 3.534 | 3.584 | 3.417 | 3.750 | 3.934 |
| tank amplitude at band 0 (V peak) | schematic | 1.0138 | 1.0327 | 0.9836 | 1.1469 | 1.1604 | 0.9946 |
| DCO start-up margin at rest, bands 0, 31, 63 | schematic | 2.9128 | 3.0473 | 2.7491 | 3.6351 | 3.1071 | 3.1081 |
| cold lock (us) | model | 30.918 | 29.150 | 29.158 | 29.614 | 29.662 | 32.310 |
| deterministic jitter (ps p-p) | model | 0.6933 | 1.0938 | 0.9444 | 0.8537 | 0.7269 | 0.8894 |
| reference spur (dBc) | model | -52.34 | -51.56 | -49.43 | -53.62 | -53.67 | -50.08 |
| both dividers divide at 4.0 GHz | schematic | 1 | 1 | 1 | 1 | 1 | 1 |
| first divider's highest frequency (GHz) | schematic | 6 | 5 | 5.5 | 6.5 | 5 | 6 |
| second divider's hold gm*R at a 70 mV clock | schematic | 2.5135 | 1.8659 | 2.3178 | 2.1658 | 1.9075 | 2.5512 |
| cml2cmos duty at 1.15 GHz (%) | schematic | 47.753 | 50.374 | 50.291 | 50.375 | 50.135 | 50.356 |
| divider chain fb period (ns) | schematic | 8.0001 | 8 | 8.0001 | 8.0001 | 8 | 8.0002 |
| bias current (uA) | schematic | 200.32 | 238.81 | 205.75 | 250.96 | 248.43 | 215.71 |
| detector metastability tau (ps) | schematic | 145.1 | 35.54 | 51.62 | 53.73 | 60.39 | 34.16 |
| duty error after trim (%) | schematic | 2.0376 | 2.3192 | 2.1761 | 2.1190 | 2.3592 | 2.0302 |
| edge: DCO start-up margin at rest | schematic | 2.3172 | 3.0473 | 2.2761 | 3.0409 | 3.1071 | 2.2899 |
| edge: DCO settled amplitude, smallest (V) | schematic | 0.7716 | 0.861 | 0.737 | 0.9155 | 0.9696 | 0.7013 |
| edge: divider chain errors at 3.45, 4.0, 4.6 GHz | schematic | 0 | 0 | 0 | 0 | 0 | 0 |

Every row met at every crossing but the duty row (2.030 to 2.359 %, as at the
corners; `roatix:spec:duty_after_trim`). The DCO now starts and keeps
oscillating at every crossing and edge point: at slow_cold (ss, 1.14 V, -40 °C)
its margin at rest is 2.9128 and its band overlap 0.3731 (0.197 with the first
l=0.13u varactors of the new core: blocks bench at slow_cold in a pass on
17dd8f4 that was stopped for this change). Random jitter, made
wherever the transistors are tt: 0.1072 / 0.103 ps rms at tt_pas_slow /
tt_pas_fast. The second divider's hold gm*R stays 1.87 / 1.91 at fast_hot /
slow_pas_fast (`div2_hold_gain`).

### Run C2

Run C2 is `make -o build crossings` of 2026-12-22, 18:34 to about 20:10 UTC, on
commit 863cc5f, beside that commit's clean-clone sign-off run. Every block
figure is schematic with the bank extracted, the cold lock, jitter and spur are
model figures, and the duty is schematic with mismatch (samples 1 and 2). Two
bench stops of this run were solver failures, mended after it in b402059
(`doc/failures.md`): at fast_hot the divider chain deck's operating point failed
gmin stepping, so the blocks bench stopped after its DCO figures, and the edge
bench's margin deck stopped on a singular first Newton step at 27 °C at the
slow and tt crossings' process. Rerun by hand after the mend, the chain divides
by 32 at fast_hot (t_div 1075 ps) and the edge bench runs at slow, 27 °C.

| figure (row limit) | kind | slow_cold | fast_hot | tt_pas_slow | tt_pas_fast | slow_pas_fast | fast_pas_slow |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, GHz (<= 3.90) | schematic | - | 3.77550 | 3.54675 | 3.80853 | 3.82614 | 3.53521 |
| DCO highest frequency, GHz (>= 4.10) | schematic | - | 4.38093 | 4.20774 | 4.42239 | 4.45095 | 4.19928 |
| band overlap, band (>= 0.25) | schematic | - | 1.2622 | 0.7456 | 1.0834 | 0.7545 | 1.1937 |
| DCO start-up margin at rest (>= 2) | schematic | - | 2.6067 | 1.7155 | 2.1201 | 1.4952 | 2.0458 |
| cold lock, us (<= 40) | model | - | - | 29.302 | 29.158 | 30.798 | 29.150 |
| deterministic jitter, ps p-p (<= 4) | model | - | - | 0.8403 | 0.7826 | 0.6877 | 0.7304 |
| reference spur, dBc (<= -45) | model | - | - | -50.60 | -52.16 | -52.33 | -49.64 |
| both dividers divide at 3.45 / 4.0 / 4.6 GHz | schematic | - | - | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| second divider's hold gm*R at a 70 mV clock | schematic | - | - | 2.3178 | 2.1658 | 1.9075 | 2.5512 |
| cml2cmos first-stage gain at 1.15 GHz | schematic | - | - | 2.7913 | 2.8986 | 2.5043 | 3.182 |
| cml2cmos duty at 1.0 GHz, % | schematic | - | - | 50.374 | 50.426 | 50.288 | 50.426 |
| divider chain fb period, ns | schematic | - | - | 8.0001 | 8.0001 | 8 | 8.0002 |
| duty after trim, worst of two samples, % (<= 1.5) | schematic | - | 2.319 | 2.1757 | 2.302 | 2.3591 | 2.0296 |

A dash is a figure the bench did not print: at slow_cold the DCO does not start
from band 31 up, as before, so the blocks bench stops there. The edge bench at
the slow crossings' process and passives gives the slow edge points of the
sign-off run (margin 0.755 at -40 °C, chain divides), and at fast_hot's gives
the fast ones: margin 2.215 to 2.607, amplitude 0.815 to 0.934 V, the chain
divides at 3.45, 4.0 and 4.6 GHz from 0.6 V at all three temperatures. So the
second divider now divides at every crossing, and cml2cmos converts at
slow_cold (the edge chain at ss, -40 °C); the DCO at slow_cold stays open, as
does the duty row everywhere. Run C1 (1f18deb, below) is kept for the record.

### Run C1

Run C1 is `make -o build crossings` of 2026-12-21, 23:38 to 00:24 UTC, on
commit 1f18deb with the crossings files not yet committed. Its circuits and
benches are those of a3d061b apart from comments, so the existing build was
used as it stood. The tt, slow and fast columns come from the
clean-clone sign-off run of a3d061b (`signoff run signoff/roatix.toml`), and
their duty figures from its samples 1 and 2. Every block figure is schematic
with the bank extracted (`dco_bank`'s merged extraction in every DCO deck), the
cold lock, jitter and spur are model figures, and the duty is schematic with
mismatch. A dash marks a figure that was not printed because the bench stopped
before it (see the next section).

| figure (row limit) | kind | slow_cold | fast_hot | tt_pas_slow | tt_pas_fast | slow_pas_fast | fast_pas_slow | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|---|---|
| DCO lowest frequency, GHz (<= 3.90) | schematic | - | 3.77907 | 3.54973 | 3.81209 | 3.82974 | 3.53842 | 3.67579 | 3.55755 | 3.79835 |
| DCO highest frequency, GHz (>= 4.10) | schematic | - | 4.38637 | 4.21232 | 4.42780 | 4.45641 | 4.20427 | 4.31507 | 4.22226 | 4.40949 |
| band overlap, band (>= 0.25) | schematic | - | 1.2639 | 0.7449 | 1.0825 | 0.7533 | 1.1907 | 0.8890 | 0.4121 | 1.6079 |
| lock band | schematic | - | 37 | 17 | 41 | 43 | 16 | 27 | 17 | 39 |
| tank amplitude at band 0, V peak | schematic | - | 1.0323 | 0.9359 | 1.0664 | 0.9956 | 0.8672 | 1.0066 | 0.9266 | 1.0198 |
| cold lock, us (<= 40) | model | - | - | 29.870 | 29.174 | - | 30.222 | 29.150 | 30.446 | 29.742 |
| deterministic jitter, ps p-p (<= 4) | model | - | - | 0.5901 | 0.7993 | - | 1.0213 | 0.8012 | 0.7203 | 0.6539 |
| reference spur, dBc (<= -45) | model | - | - | -53.58 | -51.85 | - | -52.08 | -54.26 | -52.14 | -52.85 |
| random jitter, ps rms (<= 2.0, tt) | estimate | | | 0.104 | 0.1006 | | | 0.1022 | | |
| both dividers divide at 3.45 / 4.0 / 4.6 GHz | schematic | - | 0 / 0 / 0 | 1 / 1 / 1 | 1 / 1 / 1 | 0 / 0 / 0 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| first divider's highest frequency, GHz | schematic | - | 5 | 6.5 | 7 | 5 | 7 | 6.5 | 5 | 8 |
| divider swings at 4.0 GHz, first / second, mV | schematic | - | 176 / 22 | 281 / 273 | 271 / 285 | 179 / 78 | 310 / 292 | 280 / 279 | 217 / 236 | 305 / 302 |
| divider swings at 4.6 GHz, first / second, mV | schematic | - | 160 / 26 | 262 / 255 | 262 / 271 | 162 / 100 | 292 / 280 | 265 / 264 | 186 / 209 | 297 / 292 |
| cml2cmos duty, % | schematic | - | 49.47 | 49.84 | 49.86 | 48.85 | 49.60 | 49.85 | 48.99 | 49.63 |
| divider chain fb period, ns | schematic | - | none | 8 | 8.0001 | none | 8.0003 | 8.0001 | 7.9998 | 8.0001 |
| tspcdiv8 reset_ok | schematic | - | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bias current, uA | schematic | - | 166.6 | 87.15 | 116.4 | 155.0 | 71.57 | 99.89 | 118.2 | 94.80 |
| cmlbuf swing, mV p-p | schematic | - | 764.3 | 814.2 | 814.2 | 793.4 | 834.7 | 814.1 | 789.4 | 832.1 |
| detector offset / tau, ps | schematic | - | - | 34.3 / 51.62 | 33.7 / 53.73 | - | 25.86 / 34.16 | 34 / 47.02 | 47.35 / 60.41 | 25.49 / 33.9 |
| duty after trim, worst of two samples, % (<= 1.5) | schematic, mismatch | 2.037 | 2.319 | 2.176 | 2.302 | 2.359 | 2.030 | 2.138 | 2.262 | 2.230 |

At fast_hot and slow_pas_fast the divider, cml2cmos, tspcdiv8, bias and cmlbuf
figures are read from the logs of the bench's own deck runs in C1, since the
bench stopped when it collected them. A divider swing is single-ended peak to
peak.

Where the bench ran to its end, every row it bears on is met: the band edges,
overlap, cold lock, deterministic and random jitter and the spur. The largest
deterministic jitter of all the runs is at fast_pas_slow (1.0213 ps against 4).
The duty row misses at every crossing, 2.030 to 2.359 % on two samples, as it
does at the three corners (`roatix:spec:duty_after_trim` in `signoff/pending`).

## Where blocks stop working

Three crossings stop a block. The figures of this section come from C1, and
those marked *by hand* from deck runs with `benches/ngrun.py` on the crossing's
own header and netlist from C1 (bank extracted), outside the repository.

### slow_cold: the DCO and cml2cmos

The DCO does not keep oscillating from band 17 up. The blocks bench stopped at
its DCO points: bands 31, 32 and 63 had 0.042, 0.038 and 0.005 V peak
differential between 10 and 16 ns, against 0.817 V at band 0 (4.240 GHz), and
band 16 had 0.152 V at 4.025 GHz. By hand, 60 ns runs measured from 50 ns gave
0.674 V at band 12 (4.087 GHz) and 0.100 V at band 16 (4.023 GHz), while bands
17, 18, 19, 20, 24, 31 and 63 had decayed to 63, 38, 27, 15, 2.8, 0.26 and
0.026 mV. Because band 16 runs at 4.023 GHz with fine 0, the 4.000 GHz lock
point lies in the bands that no longer oscillate.

The bias current falls at the cold end: 62.96 uA here against 99.89 at tt and
118.2 at slow (bias deck, by hand), which leaves the DCO's tail about 2.0 mA
instead of 3.2. By hand at band 18 (40 ns runs measured from 34 ns), moving any one condition
brings the oscillation back, though with only the resistors at typ it reaches
just 0.163 V:

| band 18, ss, -40 °C unless said | amplitude (V peak) | frequency (GHz) |
|---|---|---|
| 1.14 V, res and cap wcs (slow_cold) | 0.061, decaying | |
| 1.14 V, res typ, cap wcs | 0.163 | 4.001 |
| 1.14 V, res wcs, cap typ | 0.694 | 4.140 |
| 1.26 V, wcs | 0.758 | 4.016 |
| 1.14 V, wcs, 27 °C | 0.795 | 4.012 |
| tt transistors, 1.14 V, wcs | 0.711 | 4.004 |

The divider chain gives no fb either. By hand, with extra measures added to a
copy of `divchain.sp` at 4 GHz, the second divider swings ±0.27 V differential
but cml2cmos's output stays within 14 mV of ground, so tspcdiv8 never counts.
The cml2cmos deck alone still converts, at 41.36 % duty and 594.5 ps (49.85 %
and 284.8 ps at tt). The chain stops at ss, 1.14 V and -40 °C with every passive
corner (typ, bcs and wcs), and runs at 1.26 V, at 27 °C, or with tt transistors.

The other blocks work (by hand): both dividers divide at 3.45, 4.0 and 4.6 GHz
(swings 284 / 270 mV at 4.0 GHz), the first up to 6.5 GHz, tspcdiv8 resets and
divides by 8 and 4, refbuf gives 50.08 % and 138 ps, cmlbuf 814.7 mV p-p.
The detector's characterisation stopped at 0.01 ps from its balance point,
where the latch took 1257 ps to resolve, past the 1100 ps of the deck's fine
time grid, so no tau was measured. In the dcc bench the 50 % code at 58 % in
reached -31.08 in sample 1, one code inside the walk's window (-32 to 10).

### fast_hot and slow_pas_fast: the second divider

At both crossings the second divider no longer follows its input. In the bench's own
deck runs at 3.45, 4.0 and 4.6 GHz its output sits at 1.18 to 1.41 GHz
whatever the input, with 19 to 26 mV of swing at fast_hot and 75 to
100 mV at slow_pas_fast, against 279 mV at tt. The first divider still divides
up to 5 GHz. By hand with probes in the chain at fast_hot, the second divider's
output swings ±1.4 mV and no fb edge comes.

Both crossings put the resistors at bcs at 125 °C and 1.14 V. The bias current
is 166.6 and 155.0 uA there, against 99.89 at tt. By hand, the divider pair at
4.0 GHz (`cmldiv2.sp`) stops whenever the resistors are at bcs at 125 °C and
the supply is 1.20 V or less, with ff, tt or ss transistors:

| cmldiv2 at 4.0 GHz, 125 °C unless said | divides | second swing (mV) |
|---|---|---|
| ff, 1.14 V, res and cap bcs (fast_hot) | 0 | 22.3 |
| ff, 1.20 V, bcs | 0 | 29.4 |
| ff, 1.26 V, bcs | 1 | 265.0 |
| ff, 1.14 V, res bcs, cap typ | 0 | 20.5 |
| ff, 1.14 V, res typ, cap bcs | 1 | 217.0 |
| ff, 1.14 V, typ | 1 | 219.2 |
| ff, 1.14 V, bcs, 85 °C | 1 | 243.9 |
| tt, 1.14 V, bcs | 0 | 27.1 |
| tt, 1.20 V, bcs | 0 | 47.6 |
| ss, 1.14 V, bcs (slow_pas_fast) | 0 | 77.6 |
| ss, 1.26 V, bcs | 1 | 286.2 |
| ss, 1.14 V, wcs (slow) | 1 | 235.9 |

The last line matches the slow corner's figure of the sign-off run (235.92 mV),
so these by-hand headers load the kit as signoff's do. Typical transistors at
the nominal supply, hot, with low-sheet-resistance resistors are inside the
specification's ranges and still stop the divider.

At fast_hot the cml2cmos deck also needed source stepping for its operating
point after gmin stepping failed, which the bench counts as a failure. Its
transient still gave 49.47 % and 214.7 ps.
