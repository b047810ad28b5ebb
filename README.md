# Dapwatt

Dapwatt is power-telemetry IP for a power-management chip. It is a second-order
continuous-time delta-sigma modulator whose input stage is a four-quadrant
multiplier of two sensed voltages, the rail voltage x and the load-current
voltage y, so the mean of its bitstream is the instantaneous power. One channel
replaces the two converters and the digital multiplier of a conventional
design, and ripple power is kept up to about 100 kHz, where the product
response behind the sensors' 10 kOhm reads 0.988 (0.76 at 500 kHz and 0.46 at
1 MHz, bench `bandwidth` at tt on the extracted leaves, datasheet section 5.4).

It is built in IHP SG13G2 with sg13_hv MOS on a 3.3 V supply (3.0 to 3.6 V,
-40 to 125 C). The bitstream leaves on the 1.2 V domain for a sinc3 decimator
on sg13g2_stdcell. The multiplier is made of four VCCS cells after Suzuki et
al., "A New CMOS 4Q-Multiplier Using Linear and Saturation Regions
Complementally" (sections 3 and 4): in each cell one device is saturated while
its partner is linear, and two followers hold both drains at the control
voltage less VT, so the square and threshold terms cancel and the output is
k*x*y. The DAC current is made by a replica of the multiplier, so the gain
mapping holds over process and temperature.

## 1 Block diagram

```
 xp,xn ─┐   ┌───────────┐  vgp,vgn  ┌──────┐ v1 ┌──────┐ v2 ┌──────┐ q,qb
        ├──►│ mult_core ├─────┬────►│ int1 ├───►│ int2 ├───►│ comp ├──┬──► bit (1.2 V)
 yp,yn ─┘   └─────┬─────┘     │ ┌──►└──┬───┘    └──────┘    └──┬───┘  │
               vs │ mult_tail │ │ dac  │ icmfb (vcmc)          │ clk  │
                  └───────────┘ └──────┴──────◄────────────────┘◄─────┘
 refp,refn ──► bias (rppd string, mult_replica, master mirror) ──► nbias, pbias, ntail, vcmi, vcmo
```

The multiplier sinks `k*x*y` differentially from the virtual grounds of the
first integrator, and the 1-bit DAC returns `+-I_DAC`, so the loop holds the
mean of `d = 2*bit - 1` at `k*x*y/I_DAC`. Full scale (x = y = 0.5 V) maps to
`d = 0.70`.

## 2 Ports

The top level `dapwatt` (levels/dapwatt.spice) has the ports below. The input
and reference levels hold at every corner and supply, with a tolerance of
+-50 mV on each input common mode.

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 3.3 V, 0 V | analog supply and common ground |
| dvdd | supply | 1.2 V | output domain |
| xp, xn | input | 1.55 V +- 0.25 V | rail-voltage sense, x = xp - xn |
| yp, yn | input | 2.30 V +- 0.25 V | load-current sense, y = yp - yn |
| refp, refn | input | 2.55 V, 1.35 V | reference, 15 uA drawn |
| clk | input | 1.2 V | 1 MHz clock, rising edge samples |
| chop | input | 1.2 V | chopped mode from the decimator's chop output; low for plain mode |
| bit | output | 1.2 V | bitstream, 1 when the DAC sources into the positive side |

### Transfer function and use

With x = xp - xn and y = yp - yn in volts and d = 2*bit - 1 for each clock,

```
mean(d) = 0.70 * x * y / (0.25 V^2)
```

so full scale, x = y = 0.5 V, gives a mean of 0.70 and the mean follows the
sign of the product. The bit is 1 when the DAC sources its current into the
positive side of the first integrator.

The benches drive the block as an integrator would see it: each input through
10 kOhm with 5 ns edges, refp and refn through 100 Ohm, a 1 MHz clock at the
dvdd level through 50 Ohm with 5 ns edges, and the bit loaded with 10 fF, the
input of the decimator. The block is used as below (a netlist that includes
the cells of cells/ and the kit's models):

```
.include levels/int1.spice
.include levels/int2.spice
.include levels/dapwatt.spice
Xpm avdd avss dvdd xp xn yp yn refp refn clk chop bit dapwatt
```

## 3 Results

Every figure below comes from one `signoff run signoff/dapwatt.toml` as
`make test` calls it in `.ci/run` on a fresh clone of commit c7cd277, at the
corners of the locked limits: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and
fast (ff, 3.6 V, 125 C). Every bench there simulates the drawn leaves
(mult_core, mult_replica, mult_tail, bias, dac, ota, icmfb, int1_cap, chop_in
and chop_out) as extracted from their layouts (section 5, capacitance only)
and the comparator, the chopper drive, their level shifters and the second
integrator's passives as schematics, with junction areas and estimated wire
loads. The choppers rest in phase A in every plain-mode bench. The multiplier rows come from the
bench `mult_dc`, which loads the multiplier with the real first integrator,
DAC and bias, all drawn, so the sign-off table marks them "met" on the
extracted netlists; offset and feedthrough are taken over its 30 fixed-seed
mismatch samples at each corner. The bitstream rows come from `modulator`,
the stability rows from `int1_loop`, `int2_loop` and `bias_loop`, and power
and start-up from `startup`. These benches hold the comparator, so the table
marks their rows "met on the schematic". The charge-corrected rows read the
voltage across C1, (v1p - vgn) - (v1n - vgp), where the DAC switches after
each window edge.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| Offset, worst of mean +- 3 sigma, 30 samples (extracted) | +-1.0 | 0.44 | 0.41 | 0.50 | % FS |
| Feedthrough, worst of 30 samples (extracted) | 1.0 | 0.18 | 0.17 | 0.18 | % FS |
| Deviation from best-fit k*x*y, 9 by 9 grid (extracted) | 1.5 | 0.70 | 0.91 | 0.56 | % FS |
| Bitstream-mean error at +-0.5 FS | 3.0 | 1.60 | 1.19 | 0.07 | % FS |
| Same, corrected by the first integrator's charge | +-1.0 | +0.24 | +0.29 | +0.21 | % FS |
| int1 phase margin, differential | >= 55 | 74.4 | 87.0 | 63.2 | deg |
| int1 phase margin, worst common mode | >= 55 | 70.3 | 67.1 | 65.8 | deg |
| int2 phase margin, differential | >= 55 | 73.4 | 76.6 | 71.7 | deg |
| int2 phase margin, worst common mode | >= 55 | 80.9 | 88.5 | 72.7 | deg |
| Bias master loop, largest loop gain | 0.5 | 0.34 | 0.39 | 0.33 | |
| Start-up, supplies at 90% to settled | 100 | 50.4 | 59.4 | 61.4 | us |
| Power of the running modulator | 3.0 | 1.32 | | | mW |

The full-scale mapping of the modulator bench is 0.702, 0.703 and 0.701 at
tt, slow and fast, against the design value 0.70. The loop offset at zero
inputs (bench `idle`, limit +-0.1% FS) runs outside CI (`make outside-ci`,
section 4); in the run of commit 0fc3138, whose circuits are the same, it
read -0.0005, -0.0004 and +0.0024% FS. The offset reads the same in
`signoff run signoff/mult_core.toml`, which ends in SIGNOFF PASS with every
cell of its bench drawn, and so do the full-scale mapping of bias.toml and
the DAC row of dac.toml (section 5.2). The 300-sample record in
doc/records.rst (schematic) gives the better estimate of the offset's
spread. Other corners, the crossings of the ranges, are recorded in
doc/crossings.rst, and the mismatch records in doc/records.rst.

The behavioural model and the decimator give the rows in the table below,
from the same run, where `signoff run signoff/dapwatt.toml` ends in SIGNOFF
PASS. The model takes its parameters from block simulations at each corner
(bench `model`, section 6), and the agreement comes from `modulator`, which
fits the same parameters beside its transient. The decimator's rows have no
transistor corner and are run once.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| Model SNDR in a 2 kHz band, x a 500 Hz sine at 0.7 FS, y at FS (stretch 50) | >= 40 | 53.70 | 52.12 | 54.78 | dB |
| Largest difference of model and corrected transistor means | 2.0 | 0.24 | 0.22 | 0.26 | % FS |
| Failed checks of the decimator's cocotb bench | 0 | 0 | | | |
| Unknown output bits after reset in Icarus | 0 | 0 | | | |
| Worst setup slack of the routed decimator, slow and fast cells | >= 0 | 8.75 (slow, to chop) | | | ns |
| Worst hold slack of the routed decimator, slow and fast cells | >= 0 | 0.115 (fast) | | | ns |
| Routing and DRC violations of the routed decimator | 0 | 0 | | | |

Chopped mode gives the rows below in the same run (datasheet, section 5.7).
The chopped gain is taken in the nominal bench `mult_chop` at DC, with the
chopper drive a schematic, the loop
row from the bench `chopped`, one transient of the whole modulator at tt
with a plain window of 20 clocks and then one chop period, and the drive's
rows from `chop_edge`, with the drive a schematic.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| Chopped gain against plain, DC, nominal, drive schematic | +-0.5 | 0.0000 | -0.0000 | 0.0000 | % |
| Chopped mean less the plain mean, whole loop, +0.5 FS | +-0.5 | -0.084 | | | % FS |
| Overlap of both switch pairs at a chop edge | >= 0.5 | 1.21 | 1.19 | 1.40 | ns |
| Differential charge of a chop edge | 90 | 0.068 | 0.061 | 0.074 | fC |
| Chop to the gate of the pair that opens | 20 | 4.46 | 5.24 | 4.59 | ns |
| Model SNDR in chopped mode | >= 40 | 53.70 | 52.13 | 54.78 | dB |
| Largest chopper switch resistance (chop.toml, extracted) | 300 | 212 | 202 | 228 | Ohm |

The residual offset in chopped mode, at zero inputs over two chop periods
on the five of 30 mismatch samples with the largest plain offsets at tt,
reads -0.0007 to +0.0100% FS against plain loop offsets of 0.20 to 0.31% FS
(`make chop-residual`, doc/records.rst, section 7).

The datasheet, doc/datasheet.md, gathers these figures for an integrator
with their minimum, typical and maximum, and doc/datasheet_plots.py draws its
curves from a run's outputs (`make datasheet RUN=build/signoff/dapwatt`).

## 4 Set-up and use

The project needs these tools, which the machine image provides:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that every failing item stands in
  signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for
  ngspice).
- Python 3 with the packages in requirements.txt, which the make targets
  install.
- The kit's Python at `$PYTHON_EXE`, which has the klayout module, for the
  layout script; `make setup` installs gdstk and Pillow into it from
  layout/requirements.txt.
- OpenROAD-flow-scripts at `$FLOW_HOME` (default /opt/orfs/flow) with its
  ihp-sg13g2 platform, and the openroad, yosys and klayout commands, for the
  decimator's flow.
- Icarus Verilog (iverilog and vvp), which `.ci/run` installs with apt when
  it is missing, for the decimator's benches.

Two commands do the whole set-up on a fresh machine. The first runs the main
job, the whole modulator on transistors at the typical corner, and ends with a
short summary of the window means, their predictions and errors, the model
means at the same points and the supply power. The second passes the tests
(pytest, then `signoff run` on each configuration in signoff/, then the
pending list).

```
make modulator
make test
```

`make bench BENCH=mult_dc CORNER=slow` runs one bench at one corner while
designing, and `make model`, `make decimator` and `make flow` run the model,
the decimator's benches and its flow. Every target that simulates first draws
the leaves and merges their extractions (`make extracted`), and stops with a
message when `$PYTHON_EXE` does not name the kit's Python. `make modulator`
prints the bench's summary on the console at the end. `make outside-ci` runs
the own rows that CI cannot hold within its CPU budget, the loop offset at
zero inputs, the DAC current scatter and the two common-mode tolerance rows,
at the three corners.
`make idle-mismatch`, `make offset-300` and `make crossings` make the records
kept in doc/: the loop offset at zero inputs over 10 mismatch samples at tt,
the multiplier offset over 300 samples at the fast corner, and the shortest
bench of each block with start-up and idle at fifteen crossings of the
ranges. `make ref-span`, `make swing` and `make full-scale` make three more
records there: the full-scale mapping at two reference spans, the linear
range of both integrator OTAs at 3.0 V, and the whole modulator at +-FS with
an overload of 1.5 FS and its recovery at the three corners side by side.
`make chop-residual` records the residual offset of chopped mode at zero
inputs over two chop periods, on the five mismatch samples with the largest
plain multiplier offsets at tt.
The limits in
signoff/dapwatt.limits.toml and signoff/mult_core.limits.toml are locked
copies and are never edited.

The table gives the CPU time of the main targets, read from the bench folders
of the CI run of commit 4451b2b on the 8-core development machine, where
eight simulations shared the cores.

| Target | Runs | CPU time |
|---|---|---|
| `make extracted` | eight layout scripts, Magic's extraction, the merge | about 1 min |
| `make modulator` (one corner) | grid, DAC and model blocks, the 440 us transient | 35 to 36 min |
| `make model` (one corner) | model blocks and 2^17 model clocks | 1.3 to 2.0 min |
| `make bench BENCH=mult_dc` (one corner) | nominal run, four common-mode points, 30 mismatch samples | about 7 min |
| `make bench BENCH=startup` (one corner) | 150 us supply ramp and start-up | 10 to 11 min |
| `make outside-ci` | idle, dac_op with 30 samples, and the common-mode points of mult_dc and mult_sat, at three corners | about 34 min (bench folders of the CI runs of commits 0fc3138 and 4451b2b, which ran them) |
| `make crossings` | nine benches at fifteen crossings, nominal | about 237 min, three simulations at a time (crossing record, commits ff380aa and 140ed48) |
| `make swing` | int_swing at four corners of 3.0 V | 31 to 58 s a corner (commit a1a0689) |
| `make ref-span` | the mapping at reference spans of 1.188 and 1.212 V, three corners | about 3 min (commit a567dce) |
| `make full-scale` | grid, DAC and C1 blocks, the 400-clock transient, three corners side by side | about 34 min a corner (commit e97963c) |
| `make chop-residual` | mult_dc and mult_chop over 30 samples, then the 574.5 us chopped transient on five of them side by side | 44 to 45 min a sample (commit c8ccf7d) |
| `make test` | the whole `.ci/run` | 197.2 min, 41.4 min of wall time on 8 cores (commit c7cd277) |

## 5 Layout

Every leaf of the analog path up to the first integrator, and both choppers, is drawn by a short
gdstk script in layout/ that places the kit's PCells one at a time and wires
that leaf only. `make gds` runs the scripts and writes build/gds/CELL.gds,
which is not committed, and the pictures below. `make extracted` then takes
Magic's extraction of each leaf (`signoff extract`) and merges the parallel
fingers of every MOS into one device of the summed width with its finger
count, as the schematic writes it, and the series segments of every long
rppd into one resistor, sharing each inner node's capacitors between its ends
(layout/merge_fingers.py). The joined resistors leave out the contact heads
of their inner joints, about 0.27 um of body each. The benches of every
configuration simulate these netlists (capacitance only), and signoff checks
each against its schematic and Magic's capacitance.
The comparator and its level shifters are not drawn yet and stay schematics.

The table gives each leaf, its size and the matching that sets a figure.

| Leaf | Script | Size (um) | Matching |
|---|---|---|---|
| mult_core | mult_core.py | 524.5 x 497.1 | four VCCS cells in one common centroid, compensator PMOS and rppd P N N P with dummies |
| mult_replica | mult_replica.py | 302.5 x 241.1 | the same four-cell array as mult_core, without compensators |
| mult_tail | mult_tail.py | 89.9 x 20.6 | one device of 28 fingers |
| bias | bias.py | 379.1 x 502.8 | reference string in 25 um units interleaved along one row; subtractor PMOS and rppd A B B A; master diode and its four copies on one centroid |
| dac | dac.py | 129.7 x 391.2 | unit source and sink in the device forms of the pdac and ndac diodes; each switch pair side by side about one centre line |
| ota | ota.py | 244.1 x 264.7 | input pair A B B A; loads, second stage and sinks P N N P; Miller capacitors, nulling and sense resistors mirrored |
| icmfb | icmfb.py | 130.7 x 106.1 | four sense devices in one row; both proportional capacitors wired alike |
| int1_cap | int1_cap.py | 270.9 x 151.4 | the eight C1 plates in a 4 x 2 checkerboard of the two sides |

### 5.1 Multiplier block

The four VCCS cells and the two compensators of `mult_core` measure 524.5 um
by 497.1 um. The replica `mult_replica` in the bias loop draws the same array
(layout/mult_array.py) without the compensators.

![mult_core layout](layout/mult_core.png)

The core segments stand in four rows of eighteen, with a dummy at each end.
Each row holds a product stack and a cross stack on alternate places, so the
product cells (into outp) and the cross cells (into outn) share one centroid,
as the table shows.

| Row | Odd places | Even places |
|---|---|---|
| 0 | M_A of cell 1 | M_A of cell 3 |
| 1 | M_B of cell 1 | M_B of cell 3 |
| 2 | M_B of cell 4 | M_B of cell 2 |
| 3 | M_A of cell 4 | M_A of cell 2 |

The followers stand in rows of their own, cells 2 and 4 below the core and
cells 3 and 1 above it. The compensator PMOS is split into units of
w = 100 um in a P N N P order with dummies at both ends, in one n-well tied to
avdd, and the sixteen rppd segments of the two compensators are interleaved
the same way. Substrate ties run between all NMOS rows.

The shared source vs reaches the eight bottom sources through a symmetric
tree with the same metal lengths and via counts in every branch. The script
computes each branch from the typical sheet and via resistances of the kit's
Magic extraction rules and prints 20.813 Ohm for all eight, a largest
difference of 0 Ohm and so no offset from the source wiring (at about 63 uS
per cell, 6.4 Ohm of difference would cost 0.1% FS). The replica prints the
same.

### 5.2 Bias, DAC and first integrator

![bias layout](layout/bias.png)

The reference string is cut into units of 25 um and a remainder, 28 segments
spread along one row with a dummy at each end, so a gradient moves every tap
ratio alike. Each cut adds the head resistance of two contacts, which moves
the replica product x_r*y_r by about 0.004%. The four 72 um MIM plates on
routp share one Metal5 and one TopMetal1 plate.

![mult_replica layout](layout/mult_replica.png)
![dac layout](layout/dac.png)
![mult_tail layout](layout/mult_tail.png)
![ota layout](layout/ota.png)
![icmfb layout](layout/icmfb.png)
![int1_cap layout](layout/int1_cap.png)
![chop_in layout](layout/chop_in.png)
![chop_out layout](layout/chop_out.png)

Each drawn block has a configuration of kind analog with its own limits
file and one row on that block, beside the locked `mult_core.toml`:

| Configuration | Leaves | Row | Bench |
|---|---|---|---|
| mult_core.toml | mult_core (and every cell of its bench) | `offset_extracted`, locked, 30 samples | `mult_dc` (deck benches/mult_offset.sp) |
| bias.toml | bias, mult_replica, mult_tail | `bias_mapping`, 0.679 to 0.721 | `mult_dc` |
| dac.toml | dac | `dac_source_saturation_drawn`, at most 1.0% | `dac_op` |
| int1.toml | ota, icmfb, int1_cap | `int1_pm_drawn`, at least 55 deg | `int1_loop` |
| chop.toml | chop_in, chop_out | `chop_switch_resistance_drawn`, at most 300 Ohm | `chop_switch` |

bias.toml, dac.toml, chop.toml and mult_core.toml give every cell of their bench its
layout, so DRC and LVS run on all of them and their rows are judged
extracted. int1_loop also holds the comparator, so `int1_pm_drawn` is judged
on the schematic and stands in signoff/pending, and int1.toml checks only its
own three leaves, leaving the other cells of the bench to the configurations
that draw them.

## 6 Behavioural model

dapwatt/model.py models the loop clock by clock. The multiplier current is

```
i_m = k*x*y + I_os + g_x*x + g_y*y + c1*x^3 + c2*x^2*y + c3*x*y^2 + c4*y^3 + c5*x^3*y + c6*x*y^3
```

with the terms fitted by least squares on the 9 by 9 grid of the extracted
multiplier. The first integrator loses charge through the finite DC gain of its
OTA, the second has its zero Rz*C2 and a parasitic pole, the comparator has
its offset, and the NRZ DAC returns +-I_DAC for the whole clock. The states
advance by the matrix exponential of these equations over one clock
with the input held. The input noise is an estimate from `.noise` of the
multiplier, the DAC and the first integrator at the virtual ground (ngspice
has no periodic noise analysis), and every print says so. Each integrator
is clipped at the end of every clock at its OTA's linear range, 2.05 V
differential for both (section 4 of doc/records.rst), scaled into the
model's units by C1, I_DAC and the gain of int2 at that corner. The clip
releases at once, whereas the OTA of int2 stays on its rail for some clocks,
so with the parameters of the model bench at tt the model recovers from the
overload of `make full-scale` within 2 clocks where the transistors take 14
to 31. The model does not predict recovery time, and within the range the
clip changes no bit. The model leaves out the comparator's decision delay
(about 1% of a clock).

The bench `model` simulates the blocks through the configuration's header
and netlist at the corner it runs at: the grid, the DAC operating point, the
first integrator's DC gain and noise (benches/model_int1.sp), the second
integrator's response (benches/model_int2.sp) and the comparator's
thresholds (benches/model_comp.sp). It prints every parameter and then
`sndr_db` over 2^17 clocks with a Hann window, the sine on bin 65
(495.9 Hz) and the band from bin 2 to bin 262 (15.3 to 1998.9 Hz). The
bench `modulator` fits the same parameters from its own block simulations
and prints `agreement_pct`, the larger difference of the model and
transistor means at its two test points, both corrected by the charge of C1.

In chopped mode the model swaps y ahead of the multiplier and its current
behind it every 128 clocks, phase A first, so the current into int1 is
c*i_m(x, y_core), with c = +-1 the chop state and y_core the lag of c*y
through the y pin's RC, averaged over each clock. k*x*y and g_y*y keep their
sign, while I_os and g_x*x alternate and leave the words. The time constant
is 10 kOhm times the largest y pin capacitance, 0.149 clock, which lowers the
chopped gain by 0.233%. The bench prints `sndr_chopped_db` beside `sndr_db`.

## 7 Decimator

rtl/sinc3_decimator.sv is a sinc3 decimator by 256 on the 1.2 V domain. It
takes the bit on the 1 MHz clock and gives a signed 26-bit word, 2^24 times
the weighted mean of d, with a valid strobe for one clock in every 256. The
datasheet (section 8) gives its ports, delay and response.

The bench `decimator_bench` runs the cocotb testbench rtl/tb/sinc3_decimator_tb.py
in Icarus. It drives a bitstream of the model (x a 500 Hz sine at 0.35 V,
y = 0.5 V, nominal parameters, seed 1) and a full-scale sequence, and
compares every word and strobe with an independent Python sinc3. The test
`words_after_reset` checks the first words after each of three resets
against sums of the kernel, since the first edge after rst_n is released
adds a zero sample in place of the input register's reset value. The reset
test rtl/tb/sinc3_reset_tb.sv fails on any unknown output bit after reset.
The tests `chop_timing`, `chop_low` and `chopped_offset_words` check the
chop output of chopped mode: its period of 256 clocks, duty and alignment
with valid, that it stays low in reset and with chop_en low, and that an
offset which follows chop in a second-order model stream leaves the words
unchanged within the sinc3's rounding. The bench prints `failures` and
`reset_unknowns`.

The bench `decimator_flow` runs flow/decimator.sh, which calls the stock
OpenROAD-flow-scripts make for ihp-sg13g2 with the settings in
flow/decimator/config.mk up to `finish` and `drc`. The flow times the slow
and fast Liberty corners with a derate of 5% in the SDC and a hold margin of
0.1 ns. The input delays of bit_in, 1.9 ns for hold and 4.7 ns for setup,
bound the clock-to-bit delay that `comp_delay` prints at the three corners,
and chop must reach the modulator's chop pin within 10 ns of the clock edge.
The bench prints `setup_slack_ns`, `hold_slack_ns` and
`violations`, the worst of both corners, and the routed layout stays under
build/decimator_flow. The platform deck's global density and chip-window
coverage rules judge a filled chip, so the bench prints those apart as
`chip_density_rules_open` and does not count them. flow/decimator_layout.py
draws doc/decimator_layout.png from the routed GDS, with a caption that names
the script below the layout (layout/picture.py).

![Routed decimator](doc/decimator_layout.png)

## 8 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one hand-written SPICE subcircuit a file |
| layout/ | layout scripts of the drawn leaves with their shared shapes, the finger merge of the extracted netlists, and the pictures |
| rtl/ | sinc3 decimator in SystemVerilog and its testbenches |
| flow/ | OpenROAD flow script and settings of the decimator |
| levels/ | int1, int2 and the top level dapwatt |
| benches/ | ngspice decks and the command benches |
| dapwatt/ | measurement code of the benches and the behavioural model |
| sizing/ | gm/ID sweep of the hv MOS, its table and plot |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheet with its plots and their script, design review, run-time record and design-failure notes |
