# Dapwatt datasheet

Dapwatt is a power-telemetry block for a power-management chip. A
four-quadrant multiplier takes two sensed voltages, the rail voltage x and
the load-current voltage y, and feeds the product as a current into a
second-order continuous-time delta-sigma modulator. The mean of the
bitstream is therefore the instantaneous power, and ripple power is kept up
to about 100 kHz, where the sensors' 10 kOhm and the input capacitance take
1.2% of it (section 5.4). One channel replaces the two converters and the
digital multiplier of a conventional design. The offset and feedthrough are
untrimmed.

The block is built in IHP SG13G2 with sg13_hv MOS on a 3.3 V supply. The
multiplier is made of four VCCS cells after Suzuki et al., "A New CMOS
4Q-Multiplier Using Linear and Saturation Regions Complementally" (sections 3
and 4). In each cell one device is saturated while its partner is linear, so
the square and threshold terms cancel and the output is k*x*y. The DAC
current comes from a replica of the multiplier, which keeps the mapping of
full scale to the bitstream constant over process and temperature. The
bitstream leaves on the 1.2 V domain for a sinc3 decimator by 256 on
sg13g2_stdcell, which is described in section 8.

## 1 Block diagram

The signal path is shown on the upper lines and the bias on the lower line.

```
 xp,xn ─┐   ┌───────────┐  vgp,vgn  ┌──────┐ v1 ┌──────┐ v2 ┌──────┐ q,qb
        ├──►│ mult_core ├─────┬────►│ int1 ├───►│ int2 ├───►│ comp ├──┬──► bit (1.2 V)
 yp,yn ─┘   └─────┬─────┘     │ ┌──►└──┬───┘    └──────┘    └──┬───┘  │
               vs │ mult_tail │ │ dac  │ icmfb (vcmc)          │ clk  │
                  └───────────┘ └──────┴──────◄────────────────┘◄─────┘
 refp,refn ──► bias (rppd string, mult_replica, master mirror) ──► nbias, pbias, ntail, vcmi, vcmo
```

The multiplier sinks k*x*y differentially from the virtual grounds of the
first integrator, and the 1-bit DAC returns +-I_DAC to the same nodes. The
choppers chop_in (on yp, yn ahead of mult_core) and chop_out (on its outputs
ahead of vgp, vgn) are not drawn in the diagram; in plain mode they pass
straight through (section 5.7). The
loop holds the mean of d = 2*bit - 1 at k*x*y/I_DAC. The comparator decides
on the rising clock edge and shifts the bit down to the dvdd level.

## 2 Pins

The top level `dapwatt` has the pins in the table below. The input and
reference levels are the same at every corner and supply.

| Pin | Direction | Level | Function |
|------------|-----------|--------------------|-------------------------------------------------|
| avdd       | supply    | 3.3 V              | analog supply |
| avss       | supply    | 0 V                | common ground of both domains |
| dvdd       | supply    | 1.2 V              | supply of the bit output |
| xp, xn     | input     | 1.55 V +- 0.25 V   | rail-voltage sense, x = xp - xn |
| yp, yn     | input     | 2.30 V +- 0.25 V   | load-current sense, y = yp - yn |
| refp, refn | input     | 2.55 V, 1.35 V     | reference, about 15 uA into an 80 kOhm rppd string by design |
| clk        | input     | 0 V to dvdd        | 1 MHz clock, the rising edge samples |
| chop       | input     | 0 V to dvdd        | chopped mode when driven by the decimator's chop output (section 5.7); low for plain mode |
| bit        | output    | 0 V to dvdd        | bitstream, 1 when the DAC sources into the positive side of int1 |

The block is instantiated as below, in a netlist that includes the cells and
the kit's models. The block has no power-down input. In plain mode chop is
tied to avss.

```
.include levels/int1.spice
.include levels/int2.spice
.include levels/dapwatt.spice
Xpm avdd avss dvdd xp xn yp yn refp refn clk chop bit dapwatt
```

## 3 Operating conditions

The block is characterised over the conditions in the table below.

| Parameter | Min | Typ | Max | Unit |
|----------------------------------------|-------|------|-------|------|
| avdd                                   | 3.0   | 3.3  | 3.6   | V |
| dvdd                                   | 1.08  | 1.2  | 1.32  | V |
| Temperature                            | -40   | 27   | 125   | C |
| Clock frequency                        |       | 1    |       | MHz |
| x and y, differential                  | -0.5  |      | +0.5  | V |
| Common mode of xp and xn               | 1.50  | 1.55 | 1.60  | V |
| Common mode of yp and yn               | 2.25  | 2.30 | 2.35  | V |
| Source resistance of each input        |       | 10   |       | kOhm |
| Load on bit                            |       | 10   |       | fF |

Three corners were run. Each ties process, supply and temperature together
as the table shows, with the kit's worst-case and best-case passives. The
testbenches drive each input through 10 kOhm with 5 ns edges, refp and refn
through 100 Ohm, and clk at the dvdd level through 50 Ohm with 5 ns edges.

| Corner | MOS | avdd | dvdd | Temperature | Passives |
|--------|-----|-------|--------|-------------|----------|
| tt     | tt  | 3.3 V | 1.2 V  | 27 C        | typical |
| slow   | ss  | 3.0 V | 1.08 V | -40 C       | wcs |
| fast   | ff  | 3.6 V | 1.32 V | 125 C       | bcs |

The shortest testbench of each block and the start-up and zero-input
testbenches of the whole loop were also run at fifteen crossings of these
ranges, among them the skewed processes sf and fs and the two supplies at
opposite ends (drawn leaves extracted, nominal devices, commits ff380aa and
140ed48 with the same circuits, see the crossing record). Every block testbench met its rows there. At
the four crossings at -40 C with bcs passives, the start-up time reads 42.4
to 51.4 us against the limit of 100 us, with the 2.05 V swing bounds of
section 5.5 (crossing record, section 3). These runs predate the choppers in
the path (section 5.7) and were not run again with them. With avdd at 3.6 V
and dvdd at 1.32 V, the whole-loop testbenches
stop in the simulator at a clock edge at -40 C with every process, and the
start-up testbench also at sf, 125 C with typical passives, so the loop is
not shown working there.

## 4 Transfer function

With x = xp - xn and y = yp - yn in volts and d = 2*bit - 1 for each clock,
the mean of the bitstream is

```
mean(d) = 0.70 * x * y / (0.25 V^2)
```

Full scale (FS) is the product at x = y = 0.5 V, which gives a mean of 0.70.
The mean follows the sign of the product, so a positive product gives more
ones than zeros. For example, x = -0.5 V and y = -0.25 V give a product of
+0.5 FS and a mean of +0.35, which is 135 ones in 200 clocks. Every figure in
% FS is referred to k*0.25 V^2 with k the measured best-fit gain of the same
run.

In the start-up testbench the block settles within 61.4 us of the supplies
reaching 90% (section 5.2, CI c7cd277), and bits before that point must be
discarded. That time holds for a 10 us supply ramp with the clock running
within 20 us of its end, as in the testbench. A clock held longer,
whether it starts later or the supplies ramp more slowly, leaves both
integrators at their rails, so the loop takes longer to settle after its
first clock edge than in the testbench, and bits must be discarded until it
has settled. No figure is given for that case.

## 5 Electrical characteristics

Every transistor and model figure in the tables of this section comes from
one CI run, `.ci/run` on a fresh clone of commit 4451b2b, written "CI 4451b2b"
in the tables. Two rows that run outside CI (`make outside-ci`) come from the
run of commit 0fc3138 ("CI 0fc3138"), whose circuits and netlists are the
same. Every leaf up to the first integrator (mult_core, mult_replica,
mult_tail, bias, dac, ota, icmfb and int1_cap) is simulated as extracted from
its layout (capacitance only), with parallel fingers and series resistor
segments merged. The comparator with its level shifters and the passives of
the second integrator are schematics with junction areas and estimated wire
loads. A figure marked "extracted" comes from a testbench whose cells are all
drawn. Min and max are the least and greatest figures over the three corners,
and over the 30 fixed-seed mismatch samples of each corner where the
conditions say so. Typ is the figure at tt. The Limit column gives the bound
of the sign-off row that judges the figure. The choppers chop_in and
chop_out (drawn, extracted) and their drive (schematic) joined the path
after CI 4451b2b. The CI run of commit c7cd277 repeats every row with them
at rest, and section 5.7 gives its chopped-mode figures and the plain
figures that moved.

The rows of section 5.4 and the dvdd current come from single runs of their
testbench at each corner with nominal devices, `signoff sim
signoff/dapwatt.toml BENCH --corner C` on the commit named in the Run column
("sim" and the commit), or from the make target named there. Their circuits
are those of CI 4451b2b, apart from the 10 fF bit load of the comparator
testbench.

### 5.1 Multiplier

The multiplier is characterised in the testbench `mult_dc`, loaded by the
real first integrator.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|-----------|------------|-----|-----|-----|-------|------|--------|-----|
| Gain k, best fit of k*x*y | 9 by 9 grid of x, y in steps of 0.125 V | 18.96 | 28.29 | 38.40 | none | uA/V^2 | extracted | CI 4451b2b |
| Offset at zero inputs | mean +- 3 sigma of 30 samples, typ is the mean | -0.46 | +0.02 | +0.50 | \|mean\| + 3 sigma at most 1.0 | % FS | extracted | CI 4451b2b |
| Feedthrough, one input at +-FS and the other at zero, less the output at zero inputs | every one of 30 samples, typ is the mean | 0.022 | 0.060 | 0.181 | at most 1.0 | % FS | extracted | CI 4451b2b |
| Deviation from the best-fit k*x*y | largest over the 9 by 9 grid | 0.56 | 0.70 | 0.91 | at most 1.5 | % FS | extracted | CI 4451b2b |
| Deviation from the best-fit k*x*y | each input common mode 50 mV off its level, largest of four points | 0.69 | 0.83 | 1.04 | at most 1.5 | % FS | extracted | CI 4451b2b |
| Full-scale mapping k*0.25 V^2 / I_DAC | nominal devices | 0.701 | 0.702 | 0.703 | 0.679 to 0.721 | | extracted | CI 4451b2b |
| Full-scale mapping k*0.25 V^2 / I_DAC | mean +- 3 sigma of 30 samples, typ is the mean | 0.693 | 0.704 | 0.712 | 0.679 to 0.721 | | extracted | CI 4451b2b |
| Full-scale mapping k*0.25 V^2 / I_DAC | each input common mode 50 mV off its level, four points, typ at the nominal levels | 0.6790 | 0.7025 | 0.7187 | none | | extracted | CI 4451b2b |
| DAC current I_DAC, differential | nominal devices | 6.76 | 10.07 | 13.65 | none | uA | extracted | CI 4451b2b |
| DAC current scatter | sigma/mean of 30 samples | 0.44 | 0.47 | 0.51 | at most 0.6 | % | extracted | CI 0fc3138 |

The offset stretch goal of 0.3% FS is not met at any corner. Two records
outside CI give more samples, both on the schematic of every cell at commit
396832e. Over 300 samples at the fast corner the multiplier offset is
0.603% FS as |mean| + 3 sigma. Over 10 samples at tt the offset of the whole
loop at zero inputs is 0.67% FS as |mean| + 3 sigma.

The full-scale mapping moves with the input common modes. Within the
+-50 mV tolerance it lies 3.3% below to 2.5% above its value at the nominal
levels over the three corners. At the fast corner, with the x common mode at
1.50 V and the y common mode at 2.35 V, it reads 0.6790, at the 0.679 bound
of the mapping rows. No sign-off row judges the mapping at these points.

### 5.2 Modulator and model

The whole modulator is characterised in the testbenches `modulator`, `idle`
and `startup`. The window rows hold the product at +0.5 FS and then at
-0.5 FS in one transient and take the mean of d over 200 clocks after 20
settling clocks. The corrected rows subtract the change of charge on the
first integrator's capacitor C1 over the window.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|-----------|------------|-----|-----|-----|-------|------|--------|-----|
| Bitstream-mean error against k*x*y/I_DAC | worse of +0.5 FS and -0.5 FS | 1.19 | 1.25 | 1.36 | at most 3.0 | % FS | leaves extracted, comparator schematic | CI 4451b2b |
| Bitstream-mean error, corrected by the charge of C1 | worse of the two, sign kept | +0.21 | +0.24 | +0.29 | -1.0 to +1.0 | % FS | leaves extracted, comparator schematic | CI 4451b2b |
| Loop offset at zero inputs, corrected | 80 clocks after 20, nominal devices | -0.0005 | -0.0005 | +0.0024 | -0.1 to +0.1 | % FS | leaves extracted, comparator schematic | CI 0fc3138 |
| Start-up time, supplies at 90% to settled | 10 us supply ramp, clock from 20 us after it, +0.5 FS; holds with the clock running within 20 us of the ramp, and a clock held longer settles later (section 4) | 50.4 | 50.4 | 61.4 | at most 100 | us | leaves extracted, comparator and chopper drive schematics | CI c7cd277 |
| Supply power | last 20 clocks of the start-up record, +0.5 FS | 0.98 | 1.32 | 1.61 | at most 3.0 at tt | mW | leaves extracted, comparator schematic | CI 4451b2b |
| avdd current | same window | 272 | 400 | 537 | none | uA | leaves extracted, comparator schematic | CI 4451b2b |
| dvdd current | same window, bit on 10 fF, clock driven from its own source | 55.0 | 65.5 | 103.1 | none | nA | leaves extracted, comparator schematic | sim 86ef18d |
| SNDR in a 2 kHz band | x a 495.9 Hz sine at 0.7 FS, y at FS, 2^17 clocks, Hann window, noise estimate included | 52.12 | 53.69 | 54.77 | at least 40 (stretch 50) | dB | model | CI 4451b2b |
| Agreement of model and transistor bitstream means | larger difference at +-0.5 FS, both corrected by the charge of C1 | 0.22 | 0.25 | 0.27 | at most 2.0 | % FS | model; leaves extracted, comparator schematic | CI 4451b2b |

The model takes the parameters below from block simulations at each corner
in the testbench `model`, with nominal devices. Its gain differs from the
best-fit k of section 5.1 because the model's fit also holds the x^3*y and
x*y^3 terms. The comparator's thresholds are found on a staircase of 0.5 mV
steps.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|-----------|------------|-----|-----|-----|------|--------|-----|
| Multiplier gain k | fit with offset, feedthrough and cubic terms over the 9 by 9 grid | 19.25 | 28.84 | 39.37 | uA/V^2 | leaves extracted, comparator schematic | CI 4451b2b |
| DAC current I_DAC | differential | 6.76 | 10.07 | 13.65 | uA | leaves extracted, comparator schematic | CI 4451b2b |
| DC gain of the first integrator's OTA | loaded by the multiplier, the DAC and int2 | 4819 | 7422 | 9090 | | leaves extracted, comparator schematic | CI 4451b2b |
| Zero of the second integrator, Rz*C2/T | fit of v2/v1 from 1 kHz to 300 kHz | 1.24 | 1.50 | 1.80 | clocks | leaves extracted, int2 passives schematic | CI 4451b2b |
| Parasitic pole of the second integrator | same fit, time constant over T | 0.029 | 0.035 | 0.050 | clocks | leaves extracted, int2 passives schematic | CI 4451b2b |
| Comparator offset | rising and falling staircase, nominal devices | 0 | 0 | 0 | mV, within 0.5 | schematic | CI 4451b2b |
| Input current noise | multiplier, DAC and first integrator at the virtual ground, 15.3 Hz to 2 kHz, an estimate from .noise | 5.38 | 5.64 | 8.27 | pA/rtHz | leaves extracted, comparator schematic | CI 4451b2b |

Each 200-clock mean moves in steps of 0.01, which is 1.43% FS, and carries
the change of the integrator state over the window. The plain error is
therefore larger than the corrected one. Settled means that every
common-mode loop, both integrator outputs, the unit bias current and the
bitstream have reached their operating values and stay there, with both
integrator outputs within the 2.05 V of their OTAs' linear range (section
5.5). The start-up row comes from CI c7cd277, with the choppers in the path
(section 5.7); the other figures of this table come from CI 4451b2b, before
the choppers, and read the same in CI c7cd277 to the digits printed except
where section 5.7 says otherwise. The power
limit applies at tt alone. On dvdd sit only the clock's input inverters and
the two output shifters, so its current is the charge that they and the
bit's load take at each edge. The clock's own driver is outside the block.

### 5.3 Internal loops and margins

The figures below show that the loops inside the block are stable and that
the multiplier devices keep their region of operation.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|-----------|------------|-----|-----|-----|-------|------|--------|-----|
| int1 phase margin, differential | loop broken in place, real int2 load | 63.5 | 74.8 | 87.5 | at least 55 | deg | leaves extracted, comparator schematic | CI 4451b2b |
| int1 phase margin, common mode | worst of the common-mode loops | 66.0 | 70.4 | 70.4 | at least 55 | deg | leaves extracted, comparator schematic | CI 4451b2b |
| int2 phase margin, differential | real comparator load, clock low and high | 71.7 | 73.4 | 76.6 | at least 55 | deg | leaves extracted, comparator schematic | CI 4451b2b |
| int2 phase margin, common mode | worst of the common-mode loops | 72.7 | 80.9 | 88.5 | at least 55 | deg | leaves extracted, comparator schematic | CI 4451b2b |
| Bias master loop, largest \|T\| | broken at rvs | 0.333 | 0.335 | 0.393 | at most 0.5 | | leaves extracted, comparator schematic | CI 4451b2b |
| Comparator clock to q and qb | half swing | 2.36 | 2.90 | 4.08 | at most 50 | ns | leaves extracted, comparator schematic | CI 4451b2b |
| Overdrive of M_A | x = +-0.55 V | 0.225 | 0.253 | 0.281 | at least 0.12 | V | extracted | CI 4451b2b |
| Saturation margin of M_A, worst cell | x = y = +-0.55 V | 0.127 | 0.131 | 0.133 | at least 0.025 | V | extracted | CI 4451b2b |
| Saturation margin of M_A, worst cell | each input common mode 50 mV off its level, least of four points | 0.045 | 0.049 | 0.052 | at least 0.025 | V | extracted | CI 4451b2b |
| Loss of DAC current | both outputs 0.3 V above the virtual-ground level | 0.003 | 0.003 | 0.014 | at most 1.0 | % | extracted | CI 4451b2b |
| Unit bias current | start-up operating point | 3.43 | 5.07 | 6.85 | at least 2.0 | uA | leaves extracted, comparator schematic | CI 4451b2b |

### 5.4 Interface

Each input pin drives the gates of the multiplier directly, so the sensors'
source resistance and the pin capacitance set the bandwidth of the product.
The testbench `bandwidth` drives each input through 10 kOhm into the real
multiplier, loaded by the real first integrator as in `mult_dc`, at
x = y = 0.25 V. Hx is the differential output current of the multiplier per
volt of x at the sources, over its value at 1 Hz, with y held, and Hy the
same for y. The ripple power is the mean of the product of x and y ripple
in phase at one frequency, over its value at DC, which is |Hx*Hy| times the
cosine of the phase between Hx and Hy. The pin capacitance is read at
100 kHz while its input is driven differentially. Every cell of the
testbench is drawn.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|-----------|------------|-----|-----|-----|-------|------|--------|-----|
| Input capacitance of xp | x driven, 100 kHz | 17.63 | 17.69 | 17.71 | none | pF | extracted | sim 126f476 |
| Input capacitance of xn | x driven, 100 kHz | 18.37 | 18.53 | 18.58 | none | pF | extracted | sim 126f476 |
| Input capacitance of yp | y driven, 100 kHz | 14.17 | 14.57 | 14.93 | none | pF | extracted | sim 126f476 |
| Input capacitance of yn | y driven, 100 kHz | 13.77 | 14.15 | 14.48 | none | pF | extracted | sim 126f476 |
| Product response \|Hx*Hy\| | 100 kHz | 0.9865 | 0.9876 | 0.9883 | at least 0.98 | | extracted | sim 126f476 |
| Product response \|Hx*Hy\| | 500 kHz | 0.748 | 0.762 | 0.772 | none | | extracted | sim 126f476 |
| Product response \|Hx*Hy\| | 1 MHz | 0.458 | 0.464 | 0.473 | none | | extracted | sim 126f476 |
| Product response, -3 dB | | 558 | 579 | 595 | none | kHz | extracted | sim 126f476 |
| Ripple power read, over its DC value | x and y in phase, 500 kHz | 0.747 | 0.762 | 0.771 | none | | extracted | sim 126f476 |
| Ripple power read, over its DC value | x and y in phase, 1 MHz | 0.445 | 0.462 | 0.473 | none | | extracted | sim 126f476 |
| Sensitivity of the mapping to the reference span | d ln(mapping) / d ln(refp - refn), spans 1.188 and 1.212 V | -1.773 | -1.745 | -1.745 | none | | extracted | make ref-span, a567dce |
| Clock to bit, bit rising | 50% of clk to 50% of bit, bit on 10 fF, largest of three edges | 2.22 | 2.78 | 3.96 | none | ns | DAC extracted, comparator schematic | sim a567dce |
| Clock to bit, bit falling | same, largest of three edges | 2.57 | 3.19 | 4.62 | none | ns | DAC extracted, comparator schematic | sim a567dce |
| Clock to bit, smallest | same, smallest of all six edges | 1.98 | 2.58 | 3.78 | none | ns | DAC extracted, comparator schematic | sim a567dce |

The x pins carry more capacitance than the y pins, and the x path is the
slower one (0.62 against 0.75 at 1 MHz at tt). The loss at 100 kHz, 1.2%,
is held by the own row `product_bandwidth` to at most 2%. Ripple power well
above 100 kHz is read low. The ripple of a buck converter switching at
500 kHz loses about a quarter of its power in the reading, and at 1 MHz more
than half. The difference in phase between the two paths takes a further
0.4% of the reading at 1 MHz at tt and 2.7% at fast. Other source
resistances are not characterised.

I_DAC is made by the replica core at fixed fractions of refp - refn, so the
full-scale mapping falls with the reference span. The testbench `ref_span`
moves refp and refn symmetrically about their mid level of 1.95 V by +-1% of
the 1.20 V span (Dapwatt mismatch records, section 4, which also holds
the runs outside CI of this figure). The mapping goes as
the span to the power -1.75, not -2, because the main core's gain k also
rises with the span, by 0.15% for each 1%. An error of 1% in the span
therefore moves the full-scale reading by about 1.75% the other way, and
neither the span nor the mapping is trimmed in the block.

The bit changes 1.98 to 4.62 ns after the clock's 50% point at the clk pin,
over the three corners and both edges, in the testbench `comp_delay`. The
decimator's flow takes the largest figure for setup and the smallest for
hold (section 8.2). The delay of the wire from the bit pin to the decimator
beyond its 10 fF, and the skew of the clock between the block's clk pin and
the decimator's clk port, are not characterised and must be budgeted on top
of these figures.

### 5.5 Range, overload and recovery

The product range is +-FS, with x and y each within +-0.5 V, and maps to a
bitstream mean of +-0.70. Each integrator works linearly while its
differential output stays within the linear range of its OTA, defined as
the output at which the OTA's DC gain with its real load has fallen to half
its value at zero output. The range is least on the lowest supply, so it is
given at 3.0 V. The swing bounds of the start-up testbench, the recovery
below and the clipping of the model all take 2.05 V for both integrators,
the least range rounded down. The table gives the range and the whole
modulator at full scale and after an overload.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|-----------|------------|-----|-----|-----|-------|------|--------|-----|
| Linear range of int1, differential | 3.0 V at tt, ss -40 C, ff 125 C and fs -40 C, lesser of both signs | 2.067 | 2.117 | 2.117 | at least 2.05 | V | leaves extracted | make swing a1a0689 |
| Linear range of int2, differential | same | 2.093 | 2.138 | 2.144 | at least 2.05 | V | leaves extracted | make swing a1a0689 |
| Bitstream-mean error at +FS, corrected by the charge of C1 | x = y = 0.5 V, 100 clocks after 20 | -0.42 | -0.18 | +0.00 | none | % FS | leaves extracted, comparator schematic | make full-scale e97963c |
| Bitstream-mean error at -FS, corrected by the charge of C1 | x = 0.5 V, y = -0.5 V, 100 clocks after 20 | -0.04 | +0.15 | +0.40 | none | % FS | leaves extracted, comparator schematic | make full-scale e97963c |
| Largest \|v1\| and \|v2\| at +-FS | over both 100-clock windows | 0.49, 0.65 | 0.74, 0.93 | 0.89, 0.99 | none | V | leaves extracted, comparator schematic | make full-scale e97963c |
| Clocks to recover from an overload | 30 clocks at 1.5 FS (x = y = 0.612 V), then +0.5 FS | 14 | 20 | 31 | none | clocks | leaves extracted, comparator schematic | make full-scale e97963c |
| Bitstream-mean error after the overload, corrected | +0.5 FS, clocks 30 to 129 after it | +0.17 | +0.21 | +0.28 | none | % FS | leaves extracted, comparator schematic | make full-scale e97963c |

Products beyond +-FS are not characterised apart from this overload. At
1.5 FS the loop asks for a mean above 1, the bit stays at 1 after the first
few clocks, and the second integrator runs to the rail of its OTA. Once the
input is back within the range, the loop has recovered when both integrator
outputs are back within their linear range for good and every 20-clock mean
of d lies within 0.2 of the mean of the product. A decimator word holds the
766 bits up to four clocks before its valid edge, so every word whose valid
edge falls within 770 clocks after the recovery still carries the overload
and must be discarded. The behavioural model clips both integrators at
2.05 V but releases them at once, so it recovers from the same overload
within 2 clocks and does not predict the recovery time.

The same bounds settle the start-up at the crossing of fs MOS, 3.0 V and
-40 C, where I_DAC is largest. There, with bcs passives, v1 reaches 1.37 V
and v2 1.24 V once the loop runs, and the start-up time is 47.4 us against
the limit of 100 us (testbench `startup`, leaves extracted, comparator
schematic, commit b409d5b). With the former bounds of 1.2 V and 1.0 V the
same record never settled.

The range figures come from the testbench `int_swing` on the circuits of
commit 161e4b9, and the full-scale figures from the testbench `full_scale`
on the same circuits (Dapwatt mismatch records, sections 5 and 6).

### 5.7 Chopped mode

In chopped mode the chop pin swaps y and the multiplier's outputs together
every 128 clocks. chop_in, between the y pins and the multiplier, and
chop_out, between the multiplier and the virtual grounds of int1, each hold
four PMOS switches of 60 um by 0.4 um, a straight pair closed in phase A
(chop low) and a crossed pair closed in phase B (chop high). The product
k*x*y keeps its sign, while the multiplier's offset, its compensators'
mismatch and the x feedthrough change sign with the phase. The decimator
drives chop with one period a frame (section 8.3), so the first stage of
the sinc3 cancels them. The y feedthrough keeps its sign and stays in the
words. Held low, the chop pin leaves both choppers in phase A, and every
figure of sections 5.1 to 5.5 is that of plain mode with the choppers in
the path.

The drive shifts chop to avdd and makes each gate fall with its input but
rise only after a delayed copy, so at each edge the pair that closes
conducts before the other opens and no gate or drain of the multiplier
floats. The chop edge must reach the pin within 10 ns of the clock edge,
where the comparator decides and the DAC switches, so that the switching
charge falls in the same clock as the DAC step.

After each swap the multiplier's y gates settle to the new value through
the source resistance R_s. The charge moved is lost to the product for
about one time constant in every half period, so the chopped gain falls by
about 2*R_s*C_y/(128 T), where C_y is the capacitance of the multiplier's y
gates behind the chopper and T the clock period. Taking C_y as the whole y
pin capacitance of section 5.4, at most 14.9 pF, the loss is 0.023% for
each kOhm, 0.23% at the 10 kOhm of the sensors (model), and sources up to
about 21 kOhm keep it within the 0.5% of the chopped gain row.

The table gives the chopped-mode figures.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|-----------|------------|-----|-----|-----|-------|------|--------|-----|
| Chopped gain against plain mode, DC | zero and +0.5 FS test point in both states, nominal | -0.0000 | 0.0000 | 0.0000 | +-0.5 | % | choppers extracted, drive schematic | CI c7cd277 |
| Chopped gain against plain mode, DC | same, 30 mismatch samples at tt, gates held at the rails by ideal sources | -0.268 | | +0.357 | none | % | extracted | make chop-residual e26447d |
| Static chopped offset, \|mean\| + 3 sigma | zero inputs, both states, 30 samples at tt, gates held at the rails by ideal sources | | 0.0029 | | none | % FS | extracted | make chop-residual e26447d |
| Chopped mean less the plain mean, whole loop | +0.5 FS test point, one chop period against a 20-clock plain window, both corrected by the charge of C1, tt | | -0.084 | | +-0.5 | % FS | leaves extracted, comparator and drive schematics | CI c7cd277 |
| Chopped mean against the prediction k*x*y/I_DAC | same, tt | | +0.094 | | none | % FS | leaves extracted, comparator and drive schematics | CI c7cd277 |
| Residual offset, whole loop | zero inputs, two chop periods, the five of 30 samples with the largest plain offset, tt | -0.0007 | | +0.0100 | none (design 0.05) | % FS | leaves extracted, comparator and drive schematics | make chop-residual c8ccf7d |
| On-resistance of a chopper switch, largest | both states, y 2.0 to 2.6 V, virtual grounds 1.9 to 2.1 V | 201.8 | 211.8 | 228.5 | at most 300 | Ohm | extracted | CI c7cd277 |
| Overlap of both switch pairs at a chop edge | both gates under 1.0 V | 1.19 | 1.21 | 1.40 | at least 0.5 | ns | choppers extracted, drive schematic | CI c7cd277 |
| Chop to the gate of the pair that opens | | 4.46 | 4.46 | 5.24 | at most 20 | ns | choppers extracted, drive schematic | CI c7cd277 |
| Differential charge of a chop edge into the virtual grounds | | 0.061 | 0.068 | 0.074 | at most 90 | fC | choppers extracted, drive schematic | CI c7cd277 |
| Model SNDR in chopped mode | as the SNDR row of section 5.2 | 52.13 | 53.70 | 54.78 | at least 40 | dB | model | CI c7cd277 |
| Chopped gain loss from the y settling | 10 kOhm, 14.93 pF | 0.233 | 0.233 | 0.233 | none | % | model | CI c7cd277 |

At DC the nominal chopped gain equals the plain one to 0.0001%, since the
nominal multiplier has no x feedthrough. Over mismatch the two differ by up
to 0.36%, the x feedthrough of each sample that chopping removes from the
test point. In the whole loop at tt the chopped period reads 0.084% FS
below the plain window of the same run, and 0.094% FS above the prediction,
against 0.178% FS for the plain window. On the five samples with the
largest plain offsets, 0.20 to 0.31% FS in the loop, chopping leaves at
most 0.010% FS (Dapwatt mismatch records, section 7). Five samples give no
sigma, so that figure is the largest of five and not a 3-sigma bound.

The choppers sit in the path in plain mode too. The CI run of commit
c7cd277 gives every plain row with them at rest (README, section 3). The
start-up at fast reads 61.4 us against 44.4 us before the choppers joined
the path. The same start-up deck with the gates held by ideal sources reads
61.44 us, and without the choppers 44.45 us in either order of the
instances, so the drive is not the cause; the choppers' own resistance and
capacitance were not separated further. The first integrator's phase
margins fall by up to 0.5 deg with the output chopper on the virtual
grounds, the loss of the product response at 100 kHz rises by up to 0.02%,
and the uncorrected window errors of the bitstream row move with the bit
patterns of the test points (1.60, 1.19 and 0.07% FS against 1.25, 1.19 and
1.36% FS). The model's SNDR reads 53.70, 52.12 and 54.78 dB against 53.69,
52.12 and 54.77 dB. The offset, feedthrough, linearity, corrected errors and
power read as before to the digits printed.

### 5.6 Not characterised

The items below are not characterised, and no figure is given for them:

- absolute maximum ratings of every pin
- ESD robustness (the block contains no ESD structure)
- input resistance, and the bandwidth with sources other than 10 kOhm
- noise on transistors, because the simulator's devices are silent in a
  transient (the model's noise is an estimate from .noise)
- rejection of avdd and dvdd ripple
- the reference current, and the common mode of refp and refn (only their
  span is moved, section 5.4)
- clock frequencies other than 1 MHz, and clock jitter
- the skew of the clock between the clk pin and the decimator's clk port
- the multiplier's output for inputs beyond +-0.5 V (the margins of M_A are
  checked to +-0.55 V, and the overload of section 5.5 gives no product figure)
- the whole loop in chopped mode at slow and fast and at the crossings of
  the ranges (the chopped transient runs at tt), and the chopped gain with
  sources other than 10 kOhm on transistors (section 5.7 gives the model's
  estimate)

## 6 Typical characteristics

Each figure below names the run and the source of its data. The script
`doc/datasheet_plots.py` makes figures 1 to 4 from the output folder of a
sign-off run (`python3 doc/datasheet_plots.py build/signoff/dapwatt`). It
exits with an error when a figure cannot be made in full.

![Multiplier transfer and deviation](datasheet/multiplier_grid.png)

Figure 1. Output current of the multiplier and its deviation from the
best-fit k*x*y over the 9 by 9 grid at tt, testbench `mult_dc`, nominal
devices. Extracted (every cell of the testbench drawn), CI 4451b2b.

![Bitstream means against the product](datasheet/bitstream_means.png)

Figure 2. Window means of the testbench `modulator` at its two test points
at each corner, plain and corrected by the charge of C1, against the ideal
mapping 0.70*x*y/0.25 V^2. Leaves extracted, comparator schematic,
CI 4451b2b. The model means at the same points come from 2^16 clocks of the
model with the parameters that the same testbench fits from its own block
simulations, as its agreement row reads them. Model, and leaves extracted
with the comparator schematic, CI 4451b2b.

![Model output spectrum](datasheet/model_spectrum.png)

Figure 3. Output spectrum of the model at tt, with x a 495.9 Hz sine at
0.35 V and y = 0.5 V over 2^17 clocks after 1024 with a Hann window, from the
parameters that the testbench `model` printed. The input noise is the
estimate from .noise. Model, CI 4451b2b.

![Start-up](datasheet/startup.png)

Figure 4. Start-up at tt with the product at +0.5 FS, testbench `startup`.
The supplies ramp in 10 us and the clock starts at 30 us. The dotted line
marks the supplies at 90% and the dash-dot line the settled point.
Leaves extracted, comparator schematic, CI 4451b2b.

## 7 Layout

Every leaf of the analog path up to the first integrator is drawn. The table
gives each leaf's size, as its layout script prints it. In CI 4451b2b every
leaf passes the kit's DRC deck with no violation and LVS against its
schematic, in each configuration that lists it.

| Leaf | Contents | Size (um) |
|---|---|---|
| mult_core | four VCCS cells and the two compensators, one common centroid | 524.5 x 497.1 |
| mult_replica | the replica's four VCCS cells in the same array | 302.5 x 241.1 |
| mult_tail | tail of the main core | 89.9 x 20.6 |
| bias | reference string, replica tail, subtractor, master mirror, DAC diodes, start-up | 379.1 x 502.8 |
| dac | unit source and sink with their rppd, switches | 129.7 x 391.2 |
| ota | two-stage OTA with its output CMFB, used in both integrators | 244.1 x 264.7 |
| icmfb | virtual-ground common-mode control of int1 | 130.7 x 106.1 |
| int1_cap | the eight C1 plates | 270.9 x 151.4 |

The product cells and the cross cells of mult_core share one centroid in
four rows of eighteen segments, and the compensator devices and resistors
are interleaved the same way. The shared source reaches the eight bottom
sources of the core through a symmetric tree of 20.813 Ohm in every branch,
a drawn figure. The reference string of bias is cut into 25 um units spread
along one row, the subtractor and the master mirror are common-centroid, and
the C1 plates of both sides are interleaved in a checkerboard.

![Layout of mult_core](../layout/mult_core.png)

Figure 5. Layout of mult_core, drawn by its layout script, which names
itself in the caption below the layout. The other leaves' pictures are in
layout/ beside their scripts.

The comparator, its level shifters and the passives of the second
integrator are not drawn yet, so the area of the whole block is not known.

## 8 Decimator

The decimator `sinc3_decimator` turns the bitstream into signed words at
1/256 of the clock rate. It is SystemVerilog for sg13g2_stdcell on the
1.2 V dvdd domain and runs on the modulator's clock.

### 8.1 Ports

The decimator has the ports in the table below.

| Port | Direction | Width | Function |
|--------|-----------|------------|----------------------------------------------------|
| clk    | input     | 1          | the modulator's 1 MHz clock, rising edge |
| rst_n  | input     | 1          | reset, active low, clears every register; asserted at any time, released through a synchroniser on clk |
| bit_in | input     | 1          | the bitstream, from the modulator's bit |
| chop_en | input    | 1          | chopped mode, active high, from a register on clk; taken at each frame edge |
| word   | output    | 26, signed | sinc3 word in two's complement, held between updates |
| valid  | output    | 1          | high for one clock in every 256, when a new word is registered |
| chop   | output    | 1          | to the modulator's chop pin; in chopped mode a square wave of 256 clocks, otherwise low |

### 8.2 Transfer and timing

The filter is a third-order cascaded integrator-comb decimator by 256 with
the transfer function

```
H(z) = ((1 - z^-256) / (1 - z^-1))^3
```

Each bit enters as d = +1 for a one and -1 for a zero, so a constant d gives
a word of d * 256^3 = d * 2^24. The word is therefore 2^24 times the
weighted mean of d, and the full-scale product gives 0.70 * 2^24 =
11 744 051. The product follows as x*y = word * 0.25 V^2 / (0.70 * 2^24).
The 26-bit word holds the whole range of +-2^24, and the integrators wrap by
design.

The first word is registered at the 256th rising edge after rst_n is
released, and a new word follows every 256 edges with valid high for that
clock. The newest bit in a word was sampled four clocks before the edge that
registers it, and the filter's group delay is 382.5 clocks, so a word is
centred 386.5 clocks (386.5 us) before its valid edge.

The response is 0.7 dB down at 500 Hz, 3 dB down at 1.02 kHz and 12.4 dB
down at 2 kHz, with its first null at the word rate of 3.906 kHz. No droop
compensation is included.

The first edge after rst_n is released adds zero to the filter, because the
input register still holds its reset value then and no sampled bit. The
first three words after reset hold the filter's start-up, the partial sums
of its 766-tap kernel, and must be discarded. The fourth
word is the first whole one. To avoid words that hold the modulator's
start-up, rst_n should be released after the modulator has settled
(section 5.2).

rst_n clears every register asynchronously, but its release must be timed
against clk like any input, so it must be released through a reset
synchroniser on the decimator's clock. The flow times the release from 1.0 ns
to 100 ns after the rising edge of clk.

bit_in is timed against clk with an input delay of 1.9 ns for hold and 4.7 ns
for setup, after the edge at the clk port. These bound the clock-to-bit
delays of section 5.4 over the three corners, rounded outward. They assume
that the clk port and the modulator's clk pin are driven by the same net
without skew.

### 8.3 Chopped mode

In chopped mode the decimator drives the modulator's chop pin with a square
wave of 256 clocks and 50% duty, one period a frame. A frame is the 256
clocks between two valid edges. chop comes straight from a register, so it
cannot glitch, and it is cleared asynchronously by rst_n. It is low in reset
and while chop_en is low, and with chop_en low the words are those of the
plain decimator.

chop_en is sampled only at the frame edges, the edges at which valid rises.
The level sampled there decides whether the frame that starts at that edge
is chopped, so a frame is chopped whole or not at all and a change of
chop_en waits for the next frame edge. The first frame after reset is never
chopped, because chop is held low in reset and chop_en is first sampled at
the 256th edge. chop_en must be driven by a register on clk, or synchronised
to clk, because the flow times it as a synchronous input.

The table gives the timing of chop against the rising edges of clk counted
from the release of rst_n. Edge 256m is a frame edge and registers word m - 1.

| Event | Edge | Note |
|-------|------|------|
| chop_en sampled | 256m | for the frame that starts at this edge |
| chop rises | 256m | together with valid, when chop_en was high |
| chop falls | 256m + 128 | in every chopped frame |
| first bit decided at the new chop level | 256m + 1 | the bit decided at edge 256m integrated the clock before it |
| that bit sampled from bit_in | 256m + 2 | input register |
| that bit added to the first integrator | 256m + 3 | |

The newest 256 bits of the word registered at edge E were decided at edges
E - 260 to E - 5. In continuous chopped mode they hold 251 decisions of one
chop period and the last 5 of the period before, 128 at each chop level, so
the boxcar of 256 in the first stage cancels any offset that alternates in
sign with chop. The choppers swap y and the multiplier's output together, so the
product keeps its sign and the words need no correction in chopped mode.

After chop_en changes, the words registered at the first three frame edges
hold bits of both modes, and the fourth is the first whole word of the new
mode, as after reset.

chop must reach the modulator's chop pin within 10 ns of the clock edge, so
that the choppers switch next to the DAC step of the same edge. The flow
times it with an output delay of 990 ns against the 1000 ns period and a
load of 15 fF, the input inverter of the modulator's level shifter and its
wire. chop_en is timed like rst_n, from 1.0 ns to 100 ns after the rising
edge of clk.

### 8.4 Characteristics

The decimator is judged by a self-checking testbench around the model, a
reset test in Icarus and the kit's OpenROAD flow, as the table shows. The
rows come from single runs of the testbenches `decimator_bench` and
`decimator_flow` on the commit named ("sim" and the commit). The slacks of
bit_in, chop_en and chop were read from the same routed layout by the
flow's timing script, limited to the paths that start or end at the port.
The worst setup slack is that of chop, whose 10 ns budget is the tightest
constraint of the block.

| Parameter | Conditions | Value | Limit | Unit | Source | Run |
|-----------|------------|-------|-------|------|--------|-----|
| Failed checks of the self-checking testbench | words and valid against an independent sinc3 of a model bitstream, words after reset against sums of the kernel, chop's period, duty and alignment with valid, chop in reset and with chop_en low, and the words of a second-order model stream whose offset of 0.1 follows chop against those without the offset | 0 | 0 | | RTL, Icarus | sim ff9d875 |
| Unknown output bits after reset | reset test with chop_en high, word, valid and chop | 0 | 0 | | RTL, Icarus | sim ff9d875 |
| Largest change of a settled word by an offset of 0.1 that follows chop | second-order model stream, 0.4 sine at 500 Hz, words 5 to 12 | 42 | 5428, the rounding bound of the two streams | LSB | RTL, Icarus | sim ff9d875 |
| Worst setup slack | slow and fast standard-cell corners, 5% derate, 1 MHz clock | 8.753 | at least 0 | ns | routed layout | sim ff9d875 |
| Worst hold slack | slow and fast standard-cell corners, 5% derate, 0.1 ns margin in the flow's repair | 0.115 | at least 0 | ns | routed layout | sim ff9d875 |
| Setup slack to chop | output delay 990 ns, worse of the two corners | 8.753 | none | ns | routed layout | sim ff9d875 |
| Hold slack to chop | output delay 0 ns, worse of the two corners | 0.338 | none | ns | routed layout | sim ff9d875 |
| Setup slack from chop_en | input delay 100 ns, worse of the two corners | 899.82 | none | ns | routed layout | sim ff9d875 |
| Hold slack from chop_en | input delay 1.0 ns, worse of the two corners | 0.656 | none | ns | routed layout | sim ff9d875 |
| Setup slack from bit_in | input delay 4.7 ns, worse of the two corners | 995.19 | none | ns | routed layout | sim ff9d875 |
| Hold slack from bit_in | input delay 1.9 ns, worse of the two corners | 1.451 | none | ns | routed layout | sim ff9d875 |
| Routing and DRC violations | router, final DRC, antennas, the kit's DRC deck and electrical checks; the deck's 15 global density and 800 um window coverage rules judge a filled chip and are left out | 0 | 0 | | routed layout | sim ff9d875 |

### 8.5 Layout

The routed decimator is shown below.

![Layout of the decimator](decimator_layout.png)

Figure 6. Routed layout of the decimator from the kit's OpenROAD flow,
270.98 um by 270.98 um, drawn by flow/decimator_layout.py from the final GDS
of the testbench `decimator_flow`, with the script named in a caption below
the layout, in the run of commit ff9d875. Routed layout.
