# kokon-tune

kokon-tune sizes an opamp-less charge-redistribution capacitance-to-digital
converter (CDC) in IHP SG13G2 3.3 V CMOS, for pressure mats that scan many
sensors. The converter compares the sensor directly against a binary capacitor
array through a SAR loop, with a ranging array that cancels the sensor's
initial capacitance and the comparator offset, as in *A 0.026mm²
Capacitance-to-Digital Converter for Biotelemetry Applications Using a Charge
Redistribution Technique* (Section II). One sizing file, `design/cdc.toml`,
drives every netlist and layout, and every block is judged by `signoff` on its
extracted layout.

## The capacitor array

The first block is `cdac`, the capacitor array. It holds 60 unit capacitors of
cap_cmim in an 8 × 8 common-centroid placement, a full ring of dummy units, the
bridge capacitors Cs and Csr above the array and a closed p-tap guard ring.

| Bits | Units | Top plates on | Weight |
|---|---|---|---|
| B7 to B4 | 8, 4, 2, 1 | VX | 128 to 16 LSB |
| B3 to B0 | 8, 4, 2, 1 | VY, through Cs | 8 to 1 LSB |
| R7 to R4 | 8, 4, 2, 1 | VX | 128 to 16 LSB |
| R3 to R0 | 8, 4, 2, 1 | VYR, through Csr | 8 to 1 LSB |

| Port | Meaning |
|---|---|
| VX | Comparison node, top plates of the VX bits and bottom plates of Cs and Csr |
| VY, VYR | Low-side nodes of the main and ranging arrays, top plates of Cs and Csr |
| B7 to B0 | Bottom plates of the main array (B[7:0] of the converter) |
| R7 to R0 | Bottom plates of the ranging array (R[7:0]) |
| VSS | Guard ring and both plates of every dummy |

A unit is a 10.3 µm square of cmim at a 12.1 µm pitch. The 12 µm pitch of
the first plan is 0.1 µm too tight, since Metal5 plates over 10 µm wide need
0.6 µm between them, and 12.1 µm is the least pitch that the sizing reader
accepts for this unit. The four single-unit bits (B4, B0, R4, R0) take the four
centre positions, and every other bit is built from pairs that are symmetric
about the centre. Bottom plates drop through Via4 onto one Metal4 track for each bit
in a column, and the tracks end on Metal3 buses under the bottom dummy row,
where the B and R pins sit at the right edge. Neighbouring top plates of one
node are strapped on TopMetal1. The map cannot join every node by abutment, so
TopMetal2 finishes the job in three places. The upper VY group reaches B0 over
R4 and the row gap at the centre, the two VYR groups join over the left and
bottom dummy rows, and VX, VY and VYR rise to the bridges, VY over one B6
unit.

Cs and Csr are drawn smaller than a unit, as 9.79 µm and 10.11 µm squares.
The extraction puts about 16 fF of wiring from VX to VY and 9 fF from VX to
VYR in parallel with them, and the bottom plates of the low bits couple a
little straight onto VX. `kokon-tune trim` sizes both bridges on the extracted
array, as described under the linearity bench below.

## The sampling switches

The second block is `switches`. While SAMPLE is high, transmission gates tie VX
and VR to VCM and n devices pull VY and VYR to VSS. While CHARGE is high a
transmission gate ties the sensor's drive node CXD to KREF, and while it is low
an n device pulls CXD to VSS. Two inverters make the complementary gates. The
`[switches.devices]` table of the sizing file gives every device's total width,
drawn in fingers of at most 4 µm, and `[switches.hold]` gives the VR hold
capacitor, four 28.82 µm units of cap_cmim, about 5 pF.

| Port | Meaning |
|---|---|
| VX | Comparison node, to VCM while sampling |
| VR | Top plate of the hold capacitor, to VCM while sampling |
| VCM | Common-mode reference |
| VY, VYR | Low-side nodes of the main and ranging arrays, to VSS while sampling |
| CXD | Sensor drive node, to KREF while CHARGE is high and to VSS while it is low |
| KREF | Reference that CXD is charged to |
| SAMPLE, CHARGE | Phase inputs, active high |
| VDD | Supply of the p devices and their NWell |
| VSS | Substrate ring, n device bodies and the hold capacitor's bottom plates |

The transistors stand in two rows under the hold capacitor, with the n and p
device of each switch or inverter in one column. The p row sits in one NWell
with an n-tap bar above it. Every finger has its own gate contact onto a Metal2
track between the rows, sources and drains run out to Metal2 tracks beyond
their rows, and each net climbs on a Metal3 riser. The port risers run on down
to Metal3 pins at the bottom edge, and VSS is pinned on the Metal1 of the ring.
Every pin carries its name on the pin layer and on the metal's text layer,
since the kit's KLayout LVS deck reads only the latter. The hold units sit 2 by
2 with 2 µm between their Metal5 plates, which drop to the ring beside each
unit. VR rises through the gap between the lower two units to a TopMetal1 strap
across it, and the other gaps carry the straps that join the remaining top
plates. The transistors at the largest sizes the optimiser may choose take
about 25 × 14 µm, well inside the lower units, so the capacitor alone sets the
cell's outline of 65.1 × 65.1 µm (4,238 µm²) at every size.

## The bottom-plate drivers

The third block is `drivers`, one inverter for each bottom plate of the array.
Its input is the plate's level inverted, at 3.3 V levels from the SAR logic, so
a low input puts the plate at VDD. The pedestal bit R4 has a NAND gate in
place of an inverter, which also holds its plate at VDD while SAMPLE is high,
and an inverter drawn with the one-unit bit's devices makes SAMPLE's
complement for it. A bit of u units takes u
times the fingers of the one-unit devices in the `[drivers.devices]` table, so
every bit's time constant is about the same.

| Port | Meaning |
|---|---|
| B7_N to B0_N, R7_N to R0_N | Plate levels, inverted |
| SAMPLE | Sampling phase, active high, for the pedestal |
| B7 to B0, R7 to R0 | Bottom plates, to the array's ports of the same names |
| VDD, VSS | Supply, and the substrate ring |

Each bit is one column of hv devices, n below and p above with one poly sheet
for their gates, in the order B7 to B0 and R7 to R0. The outputs rise on Metal3
to pins along the top edge in bit order, ready for the array's buses, and the
inputs drop to pins along the bottom edge. VDD is an n-tap rail over the p row
and VSS a closed ring of p-tap bars, the cell's only substrate tie. When a
unit's p device needs two fingers, each p device is split and its second half
stands in a row above the rail, which keeps the cell 64.87 µm wide.

## The comparator

The fourth block is `comparator`, a StrongARM latch. While CLK is low, four p
devices hold the latch nodes and the input pair's drains at VDD. When CLK
rises, the tail turns on, the pair's drains fall at a rate set by VX and VR,
and the cross-coupled inverters regenerate the difference. A NAND set-reset
latch holds OUTP and OUTN through the next reset. Two inverters stand between
each latch node and its NAND gate. A NAND input loads its node by the latch's
state, and with the gates wired straight on, the comparator repeated its last
decision for inputs of up to 10 mV. The `[comparator.devices]` table gives
every device's width and length, and each side of the input pair is drawn in
an even count of fingers.

Under each input stands a neutraliser, an n device with its gate on VX or VR
and its drain and source on CLK. When CLK rises the tail pulls the pair's
sources down and their channels form, which draws the same charge from VX and
from VR. On VX's 9.4 pF and VR's 5 pF that charge moves VR further. As CLK
rises the neutralisers' channels empty and return charge to both inputs, and
since both charges follow the same oxide and threshold, one share of the
pair's width cancels the kick at every corner. The optimiser sizes that share.
At the written sizes, 0.13 of the pair's width, `kokon-tune calculations
--block comparator` at b11d1be gives these trips of the sample form on the
schematic without mismatch, VX on 9.4 pF.

| Trip, mV | typical | slow_hot | fast_cold |
|---|---|---|---|
| With the neutralisers | -0.469 | -0.469 | -0.469 |
| Without them | -2.844 | -2.406 | -3.219 |

| Port | Meaning |
|---|---|
| VX | Comparison node, the gate of input_x |
| VR | The held reference, the gate of input_r |
| CLK | Evaluates while high, resets while low |
| OUTP, OUTN | Decision, OUTP high when VX is below VR, held through the reset |
| VDD, VSS | Supply, and the substrate ring |

The input pair stands in two rows at the bottom of the cell. The lower row
interleaves the two sides' fingers as A B B A and the upper row swaps them, so
both sides share one centroid in x and y, and each side's drains get the same
diffusion and end strips. Above the pair, the other devices stand in columns
mirrored about the pair's axis, VX's side on the left, with each n device
sharing its gate poly with the p device above it. VX and VR have Metal3 pins at
the bottom edge, CLK, OUTN and OUTP at the top, VDD is pinned on the n-tap and
VSS on the p-tap ring, each on its pin and text layers.

The neutralisers stand beside the lower row of the pair, outside the inputs'
risers, the VX one on the left and the VR one on the right in mirror image. Each
takes its gate from its input's gate track and reaches CLK on a riser of its
own. Each output leaves its NAND gate on a riser at the outer edge and crosses
over the n-tap to the other NAND gate, where a second riser stands at the
first one's mirror image. A VDD track on Metal2 lies between the crossings and
the tracks below.

Distance alone does not keep the outputs off the pair's drains, because Magic
couples each edge to the nearest facing metal up to 8 µm away. At the re-sized
pair each NAND gate's output strip and riser saw its own side's drain riser and
the latch's di strip across open space, about 0.012 fF, and a wide pair put
the drain riser among the outputs' risers. So a VDD riser stands inside each
NAND gate, from the outputs' lowest track up to the VDD track over the n-tap,
and the VSS strip of the set buffer beside each NAND gate reaches down past the
output's strip under the VSS rail. The outputs' risers move only outward when a
place is taken. When the pair is wide enough that its drain risers would reach
the NAND gates, the NAND gates move out past them with room for the shield, and
the set buffers reach them on a longer Metal1 jog. At the written sizes the
cell is 24.44 × 29.20 µm (714 µm²), and `make gds check-coupling` at 1c04d3e
reads these couplings from the extracted cell, every one of them under the
check's floor.

| Coupling, fF | latch_x | latch_r | di_x | di_r |
|---|---|---|---|---|
| OUTN | 0.0012 | 0.0012 | 0.0065 | 0.0020 |
| OUTP | 0.0000 | 0.0000 | 0.0000 | 0.0054 |

We checked the box of `[space.comparator]` the same way, with throwaway sizing
files and `make gds check-coupling SIZING=...` at 2399e17. The high corner puts
the pair at 32/1.6 µm, the neutralisers at 16 µm, the tail at 2 µm, the latch at
8 and 4 µm and 2.5 µm long, the reset devices at 2.5 µm, the buffers at 3 µm and
the NAND gates at 2 µm. The low corner puts the pair at 6/0.6 µm, the
neutralisers at 0.3 µm, the tail at 0.5 µm, the latch at 3 and 1 µm and 0.45 µm
long, the reset devices at 0.5 µm, the buffers at 1 µm and the NAND gates at
0.5 µm. The other rows change only the devices they name and keep the sizes
written at 2399e17 for the rest, with the neutralisers at the pair's length. The table gives
the cell and the largest of each output's four couplings. All of them lie under
the floor, and they are largest where the NAND gates have moved out past the
pair. `signoff run signoff/cdc.toml --only drc,lvs,pex` passes at 2399e17 on both
corners and on the pair at 32/1.6 µm.

| Sizing | Cell, µm | OUTN, fF | OUTP, fF |
|---|---|---|---|
| Written at 2399e17, before the seed 5 search | 20.78 × 27.42 | 0.0019 | 0.0012 |
| High corner | 38.32 × 32.21 | 0.0022 | 0.0016 |
| Low corner | 20.40 × 24.41 | 0.0018 | 0.0012 |
| Pair 32/1.6, neutralisers 6.08 | 30.40 × 28.90 | 0.0064 | 0.0054 |
| Pair 32/1.6, neutralisers 1.6 | 26.74 × 28.90 | 0.0064 | 0.0054 |
| Pair 24/1.6, neutralisers 4.8 | 26.44 × 28.90 | 0.0048 | 0.0038 |
| Pair 32/0.6, neutralisers 6.4 | 20.80 × 28.90 | 0.0019 | 0.0012 |
| Pair 6/0.6, neutralisers 1.14 | 20.78 × 25.70 | 0.0018 | 0.0013 |
| Latch 2.5 µm long | 24.50 × 27.42 | 0.0021 | 0.0015 |
| Latch 0.45 µm long | 20.40 × 27.42 | 0.0020 | 0.0012 |
| High corner's pair and neutralisers, the rest at the low corner | 38.32 × 27.61 | 0.0063 | 0.0053 |

`tests/test_layout_comparator.py` traces the pair's and the neutralisers'
gates to the VX and VR labels and holds each side's finger count and its
centroid, and each neutraliser's side, finger count and mirror image, at the
start sizes, at the corners of the design space and of an earlier, wider one,
and with the pair or the latch's length at the ends of the box.

## The linearity bench

`benches/linearity.sp` holds `cdac` loaded as in the converter, with the
`switches` cell on VX, VY and VYR and the 3 pF sensor from VX to its drive
node. The switches hold the drive node at ground, as in conversion, and
release VX, VY and VYR when SAMPLE falls, so their extracted capacitance loads
the array as it will in `cdc_core`. The comparator, not built yet, stands as a
capacitor named as an estimate in the `[load]` table of the sizing file. Once
the switches have opened, every bottom plate steps up to the supply and back
down in a slot of its own. The post script `benches/linearity.py` takes the LSB as
one 240th of the summed steps of B7 to B4, runs the SAR over the weights for
every code and prints the figures below. `signoff` runs the bench on the
extracted array at the three locked corners and for 40 mismatch samples at
typical. `make mc` runs it outside CI at the two capacitance extremes, slow_hot
with cap wcs and fast_cold with cap bcs, with the kit's mismatch sections and
200 samples each. Sample i takes seed 1001 + i at both corners, so the two
corners see the same dies. The command prints the worst DNL and INL with the
seed that gave each, their mean and spread, fails on a worst figure over the
`dnl_mc` or `inl_mc` limit, and writes every sample to `runs/mc.csv`.

| Figure | Meaning |
|---|---|
| `dnl_lsb`, `inl_lsb` | Largest DNL and end-point INL of the main array, the worse of the two directions |
| `weight_BIT_lsb` | Every bit's weight, the mean of its two steps |
| `vy_sum_lsb`, `vyr_sum_lsb` | Sums of B3 to B0 and of R3 to R0, 15 for a right bridge |
| `full_scale_lsb` | Sum of the main array's weights |
| `ranging_gap_lsb` | Largest residual that the ranging weights leave over every offset target up to their full scale |
| `direction_error_lsb` | Largest difference between a bit's up and down steps |

The wiring beside each bridge does not scale with the capacitor corner, so the
low-bit sums spread over the corners and no bridge is right at all three.
`kokon-tune trim` builds the layouts, extracts the array and the switches
with `signoff extract`, runs
the bench at the three corners through the runner and moves each bridge so
that its worst two corners err by equal amounts in opposite senses. It repeats
until the move rounds to nothing on the 10 nm grid that the sizing reader
holds every side to, writes the sizes into `design/cdc.toml` and records each
iteration in `runs/trim.csv`. CI runs `kokon-tune trim --check`, which fails
unless the committed bridges are already that fixed point.

## The switches and drivers benches

`benches/switches.sp` holds three copies of `switches` on `cdac`, each with a
VCM string of two 100 kΩ resistors and no decoupling, a KREF source of k VDD
behind 8.4 kΩ (the Thevenin resistance of the KREF string), the comparator's
estimate on VX and ideal SAMPLE and CHARGE at 500 kS/s, CHARGE falling one
master clock after SAMPLE. The bottom plates hold the pedestal while sampling
and the frame's code while converting, over five frames. The steady copy's
sensor is 3 pF throughout and the empty copy has none. The alternating copy's
sensor is 1 pF for two frames and then 3 pF, 1 pF and 3 pF, the extra 2 pF
switched in and out while CXD is at ground. Its first frame starts from the
settled 1 pF state, so the third frame is the first change after a settled
1 pF frame. The switched part's drive plate starts at ground, as a conversion
leaves CXD, and floats while it is out. A fourth copy, with the VX and VR
switches closed and 10 µA into each node, reads both switches' resistance. The
post script `benches/switches.py` prints these figures, each error in LSB of
the 3 pF sensor at the comparator, measured as a sixteenth of B4's step.

| Figure | Meaning |
|---|---|
| `vx_settle_lsb` | Largest VX against VCM at the release, over the last four frames of the steady and empty copies |
| `vr_track_lsb` | Largest VX against VR at the release, over the last four frames of the alternating copy |
| `vx_vcm_change_lsb` | Largest VX against VCM at the release in the alternating copy, printed to show how far VCM moves, and no row |
| `injection_change_lsb` | Change of the charge left on VX by the opening switch, between no sensor and 3 pF |
| `cxd_time_constants` | SAMPLE's length over CXD's rise time to 63 % of KREF with 3 pF |
| `vx_on_ohm`, `vr_on_ohm` | VX and VR switch resistance at VCM |

`benches/drivers.sp` holds `drivers` on `cdac` with the 3 pF sensor and the
comparator's estimate on VX. VX floats after a hold at VCM, every plate is low
but the pedestal, and B7 and R7 each step up and back down with 100 ns to
settle. The inputs switch in 200 ps, under the shortest time constant of B7's
plate, so that the time constant is read from the plate and not from the
ramp. The post script `benches/drivers.py` prints `settle_lsb`, the largest
error at VX 40 ns after any of the four edges, `settle_20ns_lsb`, the same at
20 ns for 1 MS/s, and the rising and falling time constants of B7's plate from
the last decade of its step. Errors are in LSB of B7's own step over 128.

Every figure that is the difference of two node voltages is taken inside the
deck. ngspice keeps a `meas` result to seven significant digits, so two
readings of VX near 1.65 V differ in steps of 1 µV, about 0.00025 LSB. The
decks read the node against its own value at the first time and measure that
vector, which keeps seven digits of the difference itself, and
`tests/test_benches.py` shows a 0.3 µV step resolved where two plain readings
print none. The linearity bench takes its weights the same way. How close the
transient itself comes at that level is set by ngspice's tolerances, which the
decks leave at their defaults.

The benches' Python lives in `kokon_tune.benches`, a module for each bench
beside the reader that the post scripts share. One table there pairs each
bench with the cells it holds, its deck's context, the values its deck prints
and its figures, and the optimiser, the crossings, the trim, `make mc` and
`make calculations` all take their benches from it. The deck templates stay
with the cell templates in `src/kokon_tune/templates/benches`.

`signoff` runs both benches on the extracted cells at the three locked
corners, and its own rows hold them.

| Row | Figure | Limit |
|---|---|---|
| `switches_vx_settle` | `switches.vx_settle_lsb` | 0.25 LSB |
| `switches_injection_change` | `switches.injection_change_lsb` | 0.25 LSB |
| `switches_vr_track` | `switches.vr_track_lsb` | 0.25 LSB |
| `drivers_settle` | `drivers.settle_lsb` | 0.25 LSB |
| `drivers_settle_1msps` | `drivers.settle_20ns_lsb` | 0.25 LSB, a stretch row |

`make calculations`, which CI runs, prints each switch's time constant at the
three corners, the bench's on-resistance times the node's capacitance in the
extracted array and switches. VX carries the sensor and the comparator's
estimate, and every other net counts as held, as it is while sampling. VR is
meant to have the same time constant as VX, so that both follow VCM alike
while it recovers from a sensor change.

The same command holds these figures against second calculations at typical on
the extracted cells, each within 20 %. Each switch's resistance is held against
its n and p devices simulated alone from the kit's model at VCM, in parallel.
Each switch's time constant is held against the lag of its node behind a
30 mV ramp of VCM over 300 ns, with both switches closed, divided by the
ramp's slope. Each of B7's time constants is held against its output
device's resistance, simulated alone, times the capacitance that the B7
plate drives in the extracted array and drivers, with VX, VY and VYR floating
and the sensor on VX.

## The comparator bench

`benches/comparator.sp` holds `comparator` with VX on 5.7 pF, the array's load
without a sensor, or on 9.4 pF with the 3 pF sensor, and VR on a 5 pF hold.
Ideal switches drive both inputs from VCM while CLK is low and let them float
before CLK rises, so the charge that the pair couples onto them while it
evaluates moves the trip point as it does in a conversion. A binary search of
12 decisions on the bit cycle of 500 kS/s (100 ns, CLK high for 40 ns) finds
the trip point on each load, each step half the last from 16 mV, to within
8 µV. The searches start after one lead decision, since the first decision
after the operating point goes high whatever the input.

The comparator's trip can depend on its last decision, so each load is
searched twice. In the first search every step is preceded by a decision with
VX 20 mV below the search's level (OUTP high), in the second by one with VX
20 mV above it (OUTP low). The two trips on the 9.4 pF load give the memory
band, and their centre is the trip we print. Two decisions 2 mV either side
of the last trip point, each after a decision the other way, give the delay
from CLK to both outputs settled, and the supply charge over those two bit
cycles gives the comparator's current at eight decisions a 2 µs frame.

The noise trials come first in the deck, in a transient of their own. After a
short search on the 9.4 pF load, 392 decisions on a 25 ns cycle, CLK high for
12 ns, sit at seven levels from -1 mV to 1 mV about its trip point, 56 at
each. A random current stands across each input and latch device, drain to
source, from just before CLK rises until 8 ns later. Each is a unit Gaussian
value every 50 ps, linear between, scaled by the amplitude S^½ / (2 × 50 ps)^½,
where S is the drain current noise of one device of its class at mid-supply
from `.noise` at 1 GHz in the same deck and corner. The deck draws the values
with ngspice's `sgauss` from the run's seed and writes them to a file that an
XSPICE file source reads, so the figure is the same in every run. The share of
high decisions at each level is fitted to a Gaussian by maximum likelihood,
and its sigma is the noise. A decision that has not settled when CLK falls
would leave the last one in the set-reset latch, so the bench refuses the
noise of a comparator that takes more than 6 ns to decide 2 mV. The cycle
leaves 13 ns for the reset.

A mismatch sample runs `benches/comparator_sample.sp`, a sample form of the
same deck with one search of 11 decisions on the 9.4 pF load after a lead
decision, from 32 mV to within 31 µV, and no noise or delay trials. Its reach
of 64 mV lets a mis-sized pair's trips show as they are. The loads differ
only in the pair's kick, which the neutralisers cancel, so the trip on the
large load carries all of a sample's mismatch. `signoff` runs the bench as a
command, `benches/comparator.py`, which takes the sample form when signoff
gives the run a seed (`SIGNOFF_SEED`) and the whole deck when it does not,
includes signoff's models and extracted netlist, and exits non-zero on any
failed run or unreadable figure. The noise trials and the history searches
cost about 160 CPU-seconds a corner, a sample about 3.

| Figure | Meaning |
|---|---|
| `offset_abs_mv` | The largest magnitude of the trip points, over both loads and both histories, or a sample's trip |
| `trip_small_mv`, `trip_large_mv` | Trip point, VX against VR, with VX on 5.7 pF and on 9.4 pF, the centre of the two histories |
| `trip_small_high_mv` and the like | Each load's trip after a high and after a low decision |
| `trip_change_lsb` | The code error between the two loads, each trip times its load, over the LSB's charge, on the worse of the four pairings of histories |
| `memory_mv`, `memory_lsb` | The trip after a high decision less the trip after a low one on the 9.4 pF load, and its magnitude as a charge in LSB |
| `delay_ns` | Latest output of the two delay trials, from CLK's mid-point to the output's |
| `current_ua` | Average supply current at 500 kS/s, from the charge of the two delay trials |
| `noise_uv` | The fitted sigma |
| `noise_mean_uv` | The fitted mean about the searched trip point |
| `search_at_reach` | 1 if a search ended at its reach, 32 mV at a corner and 64 mV in a sample, which makes its trip a bound |
| `lsb_mv` | The LSB of the 3 pF sensor at the comparator |

The LSB's charge is a sixteenth of a unit capacitor charged from ground to
VDD, measured in the deck at the corner's capacitor section. A trip point of
V on a load C puts a code error of V C over that charge into the conversion, so
the two trip points make a gain error between no sensor and 3 pF of
(V_9.4 × 9.4 pF - V_5.7 × 5.7 pF) over the LSB's charge. The deck runs with a
shunt of 1 TΩ on every node, Gear's method and a truncation error tolerance of
1. Without them a search's last, metastable decisions stalled the transient on
a step of 1e-21 s at the set-reset latch in about one mismatch sample in twenty
of the first optimiser run.

| Row | Figure | Limit |
|---|---|---|
| `comparator_offset` (locked) | `comparator.offset_abs_mv` | 10 mV, every one of 40 mismatch samples |
| `comparator_noise` (locked) | `comparator.noise_uv` | 800 µV |
| `comparator_delay` | `comparator.delay_ns` | 30 ns |
| `comparator_trip_change` | `comparator.trip_change_lsb` | 0.5 LSB |
| `comparator_memory` | `comparator.memory_lsb` | 0.05 LSB |
| `comparator_current` | `comparator.current_ua` | 8 µA, the comparator's share of the current budget at fast_cold |

`make mc` also runs the sample form on the extracted comparator at typical,
200 mismatch samples with the seeds 1001 to 1200, as the linearity part does.
It prints the largest offset with the seed that gave it, the mean and the
sigma, says whether every sample lies inside the 10 mV of `comparator_offset`
and fails if one does not. Every sample goes to `runs/mc_comparator.csv` with
the commit. `kokon-tune mc --bench comparator` runs that part alone.

## The kickback bench

`benches/kickback.sp` holds `comparator` on VX against VR, with `switches`,
`cdac`, the 3 pF sensor and the VCM string of two 100 kΩ resistors. KREF is
tied to ground, so the sensor's drive stays at VSS and VX leaves the sampling
phase of a 500 kS/s frame at VCM, with VR on its hold. The pedestal R4 falls at
CHARGE and leaves VX 16 LSB below VR. The comparator then runs a lead cycle and
16 bit cycles of 100 ns with CLK high for 40 ns, every decision high. B4 rises
alone, and a sixteenth of its step is the LSB. B5 follows, which puts VX 32 LSB
above VR for a lead cycle and 16 cycles of low decisions. We read VX, VR and VX
against VR in the reset half, 20 ns before a rising clock, after the lead cycle
and after the last cycle, with the plates still between the two readings. The
lead cycle gives both readings the same history of the pair's tail, which
otherwise rests higher after the long reset of the sampling phase. The post
script `benches/kickback.py` turns each group's change into a shift a cycle in
LSB of the 3 pF sensor at the comparator. It fails unless OUTP stayed at least
half the supply above OUTN through the first group and below it through the
second.

| Figure | Meaning |
|---|---|
| `residual_lsb` | Largest magnitude of the shifts a cycle of VX and of VX against VR, over both decisions |
| `vx_high_lsb`, `vx_low_lsb` | Shift of VX a cycle with high and with low decisions |
| `vx_vr_high_lsb`, `vx_vr_low_lsb` | Shift of VX against VR a cycle |
| `vr_high_lsb`, `vr_low_lsb` | Shift of VR a cycle, printed and not judged |
| `lsb_mv` | The LSB at the comparator |

The locked row `kickback` holds `residual_lsb` to 0.1 LSB.

Through the runner on the schematic cells at b4ac66d, the bench printed these
figures, in LSB a cycle, and each corner took 5.1 s to 5.7 s of CPU.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| `residual_lsb` | 0.00034 | 0.00055 | 0.0016 |
| `vx_high_lsb` | 0.00034 | 0.00055 | 0.00076 |
| `vx_low_lsb` | 0.00029 | 0.00012 | 0.00051 |
| `vx_vr_high_lsb` | -0.00012 | -0.00046 | -0.0016 |
| `vx_vr_low_lsb` | -0.00027 | -0.00027 | 0.00035 |
| `vr_high_lsb` | 0.00046 | 0.0010 | 0.0024 |
| `vr_low_lsb` | 0.00056 | 0.00040 | 0.00016 |
| `lsb_mv` | 4.08 | 3.84 | 4.28 |

A copy of the typical deck that also writes the waveforms shows each
evaluation pulling VX down by 8.9 mV and VR by 15.1 mV with high decisions, as
the input pair's channels form and their drains fall from VDD. By hand, the
channel's Cox W L of 93 fF times 0.89 V (VX at 1.585 V less a threshold near
0.7 V), and the overlap of 3.0 fF on each side times the drain's 3.3 V and the
tail's 0.97 V, make 95 fC, or 11.7 mV on the 8.1 pF at VX. The depletion charge already under the gate in reset accounts for the
rest. The reset brings every terminal of the pair back where it was, so the
hand estimate of the net shift is zero, and what the bench reads is mostly
ngspice's integration error. The same decks with `.options reltol=1e-5
abstol=1e-14 vntol=1e-8` and a 0.1 ns step gave residuals of 4.0e-6, 7.6e-6
and 5.1e-6 LSB at five to six times the CPU time.

## The equation model

`kokon_tune.model` is the tool's fast screen and the reference that every
transistor-level figure is held against. It derives equations 1 to 10 of the
paper (Sections II.B and II.C) from charge conservation at VX and VY with
sympy, and checks each against its printed form. It then solves our own
circuit the same way, with the ranging bridge Csr, the pedestal on R4, the
parasitics on VX, VY and VYR and the charge the switches inject. The
derivation shows that the pedestal, the injected charge and the initial
capacitance leave the conversion frame only through the ranging residue, and
that VDD and VCM drop out of every decision.

The numpy fast form evaluates that solution for a vector of sensor cases. It
runs the ranging frame and then the conversion frame, and gives the codes,
the fractional code (the code plus the final residue in steps of the last
bit), the weight of every bit, and DNL and INL from the weights. Capacitances
come from the kit's cmim model at the corner's capacitor section and
temperature. The comparator keeps a bit when VX plus its offset lies more than
1 µV below VCM. Without that margin, the R4 trial with no offset and no
initial capacitance would be an exact tie, because it restores the sampled
charge.

The code is not monotonic in the comparator offset. Between two changes of
the ranging code it moves linearly with the offset, and where the ranging code
drops by one the main code jumps up by the ranging residue, about one LSB. The
headroom screen and the optimiser therefore take the highest and the lowest
code over the whole offset row. `screens.offset_span` finds every change of the
ranging code on a grid of 201 offsets and 0 mV, narrows each to under a
picovolt and evaluates both sides of it, so that the ranging residue is taken
at its worst. At 0 mV the R4 trial is the exact tie above, and the ranging
code rests one count low with a full residue, which is often the highest code
of all.

Three screens reject a candidate before any simulation.

| Screen | Passes when |
|---|---|
| Headroom | At every locked corner and every comparator offset within the offset row's limit, 0 mV included, the 3 pF sensor's fractional code stays between 0 and 255, and the ranging frame with no initial capacitance keeps a positive code |
| KREF settling | R_K (Cx,max + C_CXD) ≤ T_sample / 9 |
| Offset | The code shift between 3.0 V and 3.6 V from the offset stays within the supply row's limit at every corner (the gain error Vos Cx_val / VDD is printed beside it) |

The proof renders an ngspice deck for each sensor case in `tests/cases/`. It
holds the cdac netlist with the kit's cmim models, ideal switches, ideal
sources and a comparator made of the control script's own comparison, which
is allowed here because the deck is a bench. The script runs every trial of
both frames as its own transient and prints the codes and the fractional
codes. The model must give the same ranging code and code, and a fractional
code within 0.25 LSB. A case whose codes differ only at a decision that lies
within 2 µV of zero is printed as a tie, since either side may take an exact
tie. At a ranging tie the model must then give ngspice's code and fractional
code once its offset code is held at ngspice's. Any other case that misses is
listed in `signoff/pending` as `kokon-tune:miss:proof_NAME`.

    kokon-tune model     # code table, LSB at VX, DNL and INL, ranging range and screens
    kokon-tune prove     # the model against ngspice for every case in tests/cases

The model runs on the schematic capacitances. Cs and Csr are drawn small for
the wiring that the extraction puts beside them, so the schematic array alone
shows a DNL of 1.4 LSB at the carries into B4 and R4. The back-annotation of
extracted weights is still pending.

## The optimiser

The engine judges every candidate on its worst corner. `kokon_tune.spice`
renders a bench template with the model sections, temperature, supply and
seed of one corner of `signoff/cdc.limits.toml`, or without them for
`signoff`, which supplies its own, and runs the decks on a pool of workers with
one run folder each. A crash, an ngspice error, a missing, garbled or
non-finite figure, or a time-out fails the run and keeps its deck and log. So
does every warning with which ngspice leaves part of the deck out, such as
`... is not a valid resistor instance line, ignored!` or a second `.subckt` of
one name, since ngspice simulates on without it.

`kokon_tune.optimise` scores a candidate on its binding rows alone. Each row's
margin against its limit is normalised by the limit, and the candidate keeps
the least over corners and then over rows, with its worst row and corner
named. A missing or non-finite figure of a binding row makes a candidate
infeasible wherever it stands. Stretch rows never decide feasibility. They
order the feasible candidates, and a candidate with a stretch figure missing or
non-finite comes after every feasible candidate whose stretch figures are all
known.

The samplers see feasibility as a constraint apart from the objective, as
Optuna's constrained TPE and NSGA-II take it. The constraint is minus the
least margin, so it is at most zero for a feasible candidate, and a feasible
candidate ranks above every infeasible one whatever its objective. This
matters for the blocks, whose objective is a gate area negated and lies far
below zero. A candidate that the equation model's screens reject is scored on
the model's margin, normalised like a row's, and placed below every simulated
candidate, a failed simulation included. This holds for the samplers'
constraint and for the choice of a search's best.

The first problem is the array's own. A candidate must give the 3 pF sensor
the most codes at its worst corner, and its codes at a corner are its lowest
fractional code over the offset row, the codes it keeps whatever the
comparator's offset. The search moves the unit, Cs and Csr within the bounds
of the `[space]` table of `design/cdc.toml`. It derives k from them as a
designer would, since the codes rise with k up to overflow. Each candidate
takes the largest k on a 0.001 grid within the table's k bounds at which the
sensor's highest fractional code over the offset row stays `code_guard` codes
below full scale at all three locked corners, even in a search that judges
typical alone. The model evaluates both bounds and then, in a round or two,
the grid points about the k where a line of slope Cx / LSB from the highest
point that holds crosses the limit. If even the low bound overflows, the
candidate takes the low bound and the overflow row rejects it. The highest
code of a badly bridged array climbs in plateaus and can fall back under the
limit above the k that the search settles on, so such an array may take a few
steps less than it could. The `dnl` row rejects it either way.

The high bounds of the unit and both bridges are cut, when the problem is
built, to the largest point of their grid whose array fits the area share with
both bridges as large as the unit. The area grows with the unit and with the
larger bridge, so every candidate fits. The area row therefore holds by
construction, and so does the overflow row wherever k lies above its low
bound, but both stay rows all the same. The committed unit of 10.3 µm lies
outside the box, so a search's first trial takes the box's largest unit.

| Row | Limit | Source |
|---|---|---|
| `overflow` | highest fractional code below 255 over every offset within ±10 mV | the comparator offset row's 10 mV |
| `dnl`, `inl` | 0.75 and 1.0 LSB, from the simulated weights | the locked rows |
| `area` | 15,500 µm², the array's share of the area budget | `[space]` |
| `kref` | 9 time constants of KREF in the sampling phase | `[kref]` estimates |

Area and KREF settling cost nothing, and the equation model screens the rest,
so a candidate reaches ngspice only when the model finds it feasible. A
survivor runs one ideal-switch array deck at each judged corner, which
converts the sensor at the model's highest and lowest points and steps every
bottom plate for the weights. Those points mostly lie on a change of the
ranging code, where ngspice and the model could decide the ranging trial
apart, so the deck holds the offset code that the model found there and reads
the ranging residue it leaves.

The array problem judges the schematic capacitances, without the wiring that
the extraction puts beside the bridges. On them the committed, trimmed array
reads a DNL of about 1.4 LSB at slow_hot, 1.425 LSB as `kokon-tune model`
printed at commit c976d80, so it fails the `dnl` row. The search's bridges are
right for the schematic array alone until the extracted weights are fed back
into the model.

Every transistor-level block has a problem of its own, chosen with
`--problem NAME`, with the array's as the default. A block's `[space.NAME]`
table bounds its variables, and its rows are the project's own rows on its
bench's figures in `signoff/cdc.toml`. The search runs the block's bench on
the schematic array at every judged corner and ranks each candidate on its
worst corner as above. There is no model screen, so every candidate is
simulated, and the objective is the least gate area, the sum of W L over the
cell's devices. Signoff judges the extracted cells, so each binding row's
limit is tightened in the search by the `guard` share of its table.

| Problem | Variables | Rows | Guard |
|---|---|---|---|
| `switches` | VX n and p widths, the VR switch's ratio to them, VY and VYR width, KREF n and p widths, CXD width, inverter width | the three `switches_` rows, and `cxd`, at least 9 time constants of CXD in SAMPLE | 20 % |
| `drivers` | n and p widths of a one-unit bit | `drivers_settle`, and the stretch row `drivers_settle_1msps` | 20 % |
| `comparator` | input pair width and length, tail width, latch n and p widths and their length, reset, buffer and NAND widths | `comparator_offset` on 40 mismatch samples at typical, `comparator_noise`, `comparator_delay`, `comparator_trip_change` | 20 % |

The comparator's problem runs the whole bench at each corner and the bench
without its noise trials once for each of the 40 seeds of the offset row at
typical, and takes the largest offset of those samples there.

With `--write`, the search's best candidate goes into the block's table of
`design/cdc.toml` (or the array's tables, with its derived k), with a line
above it that names the study, its trials and the commit it ran on, provided
that the best is feasible at all three corners. `--write-best` writes the best
candidate even when none is feasible, and the line above it then names its
worst row, corner and margin against the guarded limits. The layouts are then
built from those sizes. NSGA-II trades the array's codes against its area, so it
runs the array's problem only.

    kokon-tune optimise --trials 60 --seed 1            # TPE on all three corners
    kokon-tune optimise --trials 60 --seed 1 --corners typical --sampler random
    kokon-tune study --trials 120 --seeds 1 2 3 4 5 6 7 8 9 10   # the side by side of doc/engine_study.rst
    kokon-tune optimise --problem switches --trials 120 --seed 1 --write

A search asks its trials in batches of four, so a seed gives the same search
on any number of cores. Its Optuna study lives in `runs/optuna.sqlite3`, which
is not committed, and every run appends one line to `runs/optimise.csv`, which
is. The line names the problem, the study, its trials, the best candidate's
worst row and corner, its objective (codes, or a block's gate area negated)
and its variables as name=value pairs, with the array's derived k among them.
Every search, NSGA-II's included, takes the committed sizing (or the nearest
point of the space) as its first trial. The best candidate is always simulated
at all three corners at the end. A count below 1 for the trials, the batch or
the workers, or an SQLite URL that names no file, is refused with one line
before anything runs.

A study is tied to its problem. It stores a digest of the problem's space
with its bounds and guard, its rows with the limits it judges them on, the
locked rows, the corners, the values of the sizing file and its bench, which
is the text of a block's decks at every corner and of the code that reads
them, or the array deck's template and the model's code. A resume whose
digest differs is refused with one line that names the parts that changed.
NSGA-II's journal carries the same digest on its first line.

Several workers can share one study. Give each the same command with a
PostgreSQL URL and a name of its own, on one machine or several. Each worker
counts the study's trials and asks new ones under a lock, an advisory lock in
PostgreSQL or a file lock beside an SQLite database, so together they run
exactly the budget. A worker that is killed and started again with the same
command fails the trials it left running and finishes the budget. A resumed
TPE search starts its sampler from the seed again, so it is not the search an
uninterrupted run would have made.

    kokon-tune optimise --trials 200 --seed 1 --storage postgresql://HOST/DB --worker a
    kokon-tune optimise --trials 200 --seed 1 --storage postgresql://HOST/DB --worker b

`--driver nsga2` runs pymoo's NSGA-II on the same space and figures. It raises
the codes at the worst corner and cuts the area, with the least worst-corner
margin as its one constraint, and takes the budget in generations of
`--population` candidates. It keeps a journal and a checkpoint in `runs/`, so
that a killed run started again with the same command keeps every completed
candidate and fails the ones in flight. Its Pareto front of feasible
candidates goes to `runs/STUDY-front.csv`, with each point's worst corner, and
to a plot in `build/`.

`scripts/postgres start FOLDER PORT` starts a throwaway PostgreSQL server on
127.0.0.1 and prints its URL, and `make test` starts one for the worker tests
when `KOKON_TUNE_POSTGRES` names none. `benchmarks/workers.py` measures trials a
minute with 1, 2 and 4 workers on one study.

## Using it

These commands do everything on a fresh machine.

    make          # environment on first use, netlists, layouts, layout rule, coupling check, then signoff
    make test     # the tests
    make model    # the equation model's table and screens, and its proof against ngspice
    make mc       # linearity at both capacitance extremes and the comparator's offset, under mismatch, outside CI
    make calculations   # the switches and drivers benches against second calculations
    make calculations-comparator   # the comparator's noise sources, offset and noise, outside CI
    make crossings      # the blocks' benches at the crossings of the corners, outside CI

`make` creates `.venv` from `$PYTHON_EXE` (the kit's Python, which has the
klayout module) on first use and installs numpy, Jinja2, sympy, Optuna, pymoo,
matplotlib and psycopg into it from PyPI. It then renders `cells/*.spice`,
builds `build/gds/*.gds` with KLayout and the kit's SG13_dev PCells, runs our own layout rule and the
comparator's coupling check, and then `signoff run signoff/cdc.toml`. The machine needs `$PDK_ROOT` with
ihp-sg13g2, KLayout, Magic, Netgen, ngspice and PostgreSQL.

`kokon-tune build` renders the netlists, and `kokon-tune check-layout GDS`
runs the layout rule on a drawn array. The rule traces every unit's plates
through the drawn wiring to its labelled port, and checks that every bit of two
or more units has its centroid within 0.1 µm of the array centre, that each
single-unit bit sits half a pitch from it in both axes, that every edge position
holds a dummy, that all units are one cell and that the guard ring is closed.

`kokon-tune check-coupling NETLIST` reads the comparator's flat extracted
netlist and fails unless each output's couplings to latch_x and to latch_r, and
to di_x and to di_r, differ by at most 10 % of the larger, or both lie under
0.01 fF. `make check-coupling` extracts the cell with `signoff extract` and
runs it, and CI runs it after the layouts.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It
runs the kit's DRC, LVS with Magic and Netgen, extraction, the specification's
benches over the locked corners and the planted faults. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on `signoff/pending`, the list of rows, cells and faults not built or
met yet, which CI prints.

The corners and limits are locked in `signoff/cdc.limits.toml` and included
unchanged by `signoff/cdc.toml`, which adds our own rows on the switches,
drivers and comparator benches and holds ngspice to one thread through `[spice] init`. The planted faults are patches in
`tests/faults/`, each applied by `signoff` to a copy of the project.

| Fault | Planted | Caught by |
|---|---|---|
| `vx_vy_short` | A TopMetal1 strap from a VX unit to the VY unit below it | `lvs` |
| `cmim_spacing` | A dummy unit moved to 0.5 µm from its neighbour's MIM | `drc` |
| `min_for_max` | The corner aggregation of the ranking takes the greatest margin | `make test-ranking`, the ranking tests |
| `comparator_mismatch` | The comparator's layout draws the first finger of the pair's lower row on VR, so input_x has one finger too few and input_r one too many | `comparator_offset` |

## Results

These come from `signoff run signoff/cdc.toml` on 6ccd0a6, on 8 cores. The
clean-clone run of `.ci/run` gives the same figures, since every run is seeded
and single-threaded.

| Figure | Value |
|---|---|
| DRC, LVS, extraction | pass for `cdac`, `switches` and `drivers` |
| `cdac.area_um2`, `cdac.wiring_fF` | 16,970 µm², 904 fF |
| `switches.area_um2`, `switches.wiring_fF` | 4,238 µm², 43 fF |
| `drivers.area_um2`, `drivers.wiring_fF` | 436 µm², 46 fF |
| `dnl` | 0.264 LSB at fast_cold (limit 0.75) |
| `inl` | 0.146 LSB at fast_cold (limit 1.0) |
| `dnl_mc` | 0.197 LSB over 40 samples (limit 0.75) |
| `inl_mc` | 0.132 LSB over 40 samples (limit 1.0) |
| `switches_vx_settle` | 0.097 LSB at slow_hot (limit 0.25) |
| `switches_injection_change` | 0.006 LSB at fast_cold (limit 0.25) |
| `switches_vr_track` | 0.140 LSB at slow_hot (limit 0.25) |
| `drivers_settle` | 1.4e-5 LSB at slow_hot (limit 0.25) |
| `drivers_settle_1msps` | 0.098 LSB at slow_hot (stretch, limit 0.25) |

The switches and drivers benches printed these figures on the extracted cells
in the same run.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| `vx_settle_lsb` | 0.046 | 0.097 | 0.023 |
| `vr_track_lsb` | 0.069 | 0.140 | 0.040 |
| `vx_vcm_change_lsb` | 0.577 | 1.094 | 0.310 |
| `injection_change_lsb` | 0.0005 | 0.0056 | 0.0061 |
| Charge left on VX with 3 pF, LSB | -0.043 | -0.022 | -0.067 |
| `cxd_time_constants` | 42.9 | 34.8 | 50.2 |
| `vx_on_ohm` | 2,691 | 4,913 | 1,504 |
| `vr_on_ohm` | 4,145 | 7,727 | 2,300 |
| `settle_lsb` | 1.4e-6 | 1.4e-5 | 8.1e-7 |
| `settle_20ns_lsb` | 0.0003 | 0.098 | 1.2e-6 |
| `msb_tau_up_ns` | 1.49 | 2.51 | 0.87 |
| `msb_tau_down_ns` | 0.54 | 0.81 | 0.34 |

After a change of the sensor, VCM is still recovering at the release, and VX
stands up to 1.09 LSB away from it at slow_hot. VR follows VCM with nearly the
same time constant, so the comparator sees 0.14 LSB of that.

`make calculations` on 196525f gave each switch's time constant from the
bench's on-resistance and the node's capacitance in the extracted cells.

| Corner | VX switch | C at VX | τ at VX | VR switch | C at VR | τ at VR |
|---|---|---|---|---|---|---|
| typical | 2,691 Ω | 8.25 pF | 22.2 ns | 4,145 Ω | 5.02 pF | 20.8 ns |
| slow_hot | 4,913 Ω | 8.75 pF | 43.0 ns | 7,727 Ω | 5.52 pF | 42.7 ns |
| fast_cold | 1,504 Ω | 7.74 pF | 11.6 ns | 2,300 Ω | 4.52 pF | 10.4 ns |

The sizes of the switches and drivers come from recorded runs of the
optimiser, each written into `design/cdc.toml` with `--write` and listed in
`runs/optimise.csv`, and the comparator's from a run with `--write-best`,
given with its results further on. The layouts were built from those sizes.

| Block | Run | Trials | Simulator runs | Best at its worst corner | Gate area |
|---|---|---|---|---|---|
| `switches` | `--problem switches --trials 160 --seed 1 --workers 8` at c182d91 | 160, 144 feasible | 480 | `switches_vr_track` 0.145 LSB at slow_hot, margin 0.276 against the guarded 0.2 | 8.78 µm² |
| `drivers` | `--problem drivers --trials 200 --seed 2` at 27890e4 | 200, all feasible | 600 | every row met with a margin of 1.0 | 28.35 µm² |

The switches run chose VX devices of 1.24 µm (n) and 0.76 µm (p), VR devices
0.67 times as wide, 1.76 µm for VY and VYR, a KREF gate of 0.73 µm and
1.82 µm, 5.24 µm for CXD to VSS and inverters of 0.81 µm and 1.62 µm. The
sizes they replace, from a run at b52f3a0 on the bench that measured a
sensor change as its settling, had VR devices 1.26 times as wide as VX's and
21.43 µm² of gate. With VX against VR as the binding row, the chosen sizes
put the two time constants within 1 % of each other at slow_hot, where the
row binds, and within 11 % at the other corners, as the table
above shows. The drivers run chose 0.5 µm for both devices of the one-unit
bit, the least widths of its space, since every row holds with room to spare
there.

At 27890e4, on the switches bench as it was then, we ran both block problems
with the budget and seed of their earlier runs, TPE and random search side
by side, at all three corners, after the samplers came to see feasibility as
a constraint apart from the objective.

| Problem | Search | Feasible trials | Best gate area | Its worst row at slow_hot |
|---|---|---|---|---|
| `switches`, 120 trials, seed 1 | TPE | 92 of 120 | 9.33 µm² | `switches_vx_settle` 0.172 LSB |
| `switches`, 120 trials, seed 1 | random search | 38 of 120 | 14.13 µm² | `switches_vx_settle` 0.170 LSB |
| `drivers`, 80 trials, seed 1 | TPE | 80 of 80 | 28.63 µm² | every row met with a margin of 1.0 |
| `drivers`, 80 trials, seed 1 | random search | 80 of 80 | 28.63 µm² | every row met with a margin of 1.0 |

On the switches, TPE spent most of its trials on feasible candidates and
ended with 44 % of the gate area it then had, and random search with 66 %.
Both drivers searches ended on their first trial, the committed 0.5 µm and
0.51 µm, a step from the corner of the box. The drivers problem has no row
that binds near its least widths, so it is a search for that corner, and the
run of 200 trials with seed 2 in the table above reached it. Every line is
in the ledger, with earlier drivers runs at ab93ac4, b52f3a0 and 2d4ac26.

`make calculations` held these bench figures against second calculations at
typical on the extracted cells, on 196525f.

| Figure | Bench | Second calculation | Ratio |
|---|---|---|---|
| VX switch on-resistance | 2,691 Ω | 2,665 Ω, its n and p devices alone in parallel | 1.010 |
| VR switch on-resistance | 4,145 Ω | 4,068 Ω, the same | 1.019 |
| VX switch time constant | 22.19 ns | 22.45 ns, the lag behind the VCM ramp | 0.988 |
| VR switch time constant | 20.83 ns | 20.88 ns, the same | 0.997 |
| B7 rising time constant | 1.490 ns | 1.385 ns, the p device's resistance times the plate's capacitance | 1.076 |
| B7 falling time constant | 0.536 ns | 0.462 ns, the n device's resistance times the same | 1.160 |

The linearity bench printed these weights in LSB on the extracted array with
the extracted switches in the same run.

| Bit | typical | slow_hot | fast_cold |
|---|---|---|---|
| B7 | 127.951 | 127.963 | 127.937 |
| B6 | 64.035 | 64.030 | 64.043 |
| B5 | 32.017 | 32.010 | 32.022 |
| B4 | 15.997 | 15.997 | 15.999 |
| B3 | 7.988 | 7.923 | 8.070 |
| B2 | 4.003 | 3.969 | 4.044 |
| B1 | 1.986 | 1.971 | 2.005 |
| B0 | 1.003 | 0.995 | 1.014 |
| B3 to B0 | 14.980 | 14.856 | 15.133 |
| R7 | 128.011 | 128.023 | 128.002 |
| R6 | 64.022 | 64.023 | 64.027 |
| R5 | 32.011 | 32.009 | 32.017 |
| R4 | 15.997 | 15.995 | 16.000 |
| R3 | 7.997 | 7.971 | 8.030 |
| R2 | 3.992 | 3.980 | 4.008 |
| R1 | 1.996 | 1.990 | 2.004 |
| R0 | 1.009 | 1.005 | 1.014 |
| R3 to R0 | 14.995 | 14.945 | 15.056 |
| DNL | 0.084 | 0.167 | 0.264 |
| INL | 0.070 | 0.136 | 0.146 |
| Ranging gap | 1.020 | 1.074 | 1.014 |

The trim that set these bridges is the last pair of lines in `runs/trim.csv`.
With the switches in place of the ideal ones and their estimates, the bridges
of 9.79 µm and 10.11 µm left the worst low-bit sum +0.181 LSB high at
fast_cold, and one step to 9.77 µm and 10.09 µm brought it to -0.146 LSB at
slow_hot against +0.129 LSB at fast_cold. On the re-sized switches,
`make trim-check` at 6ccd0a6 found the same bridges to be the fixed point,
with the worst low-bit sum at -0.144 LSB at slow_hot.

`make mc` at 196525f, with the trimmed bridges and the re-sized extracted
switches, gave these figures, 200 samples at each capacitance extreme with
seeds 1001 to 1200, in 27 s of wall time and 149 s of ngspice CPU on 8 cores.
Every sample is in `runs/mc.csv`.

| Corner | Worst DNL (seed) | Mean DNL | Sigma | Worst INL (seed) | Mean INL | Sigma |
|---|---|---|---|---|---|---|
| slow_hot, cap wcs | 0.284 LSB (1073) | 0.189 | 0.029 | 0.179 LSB (1073) | 0.142 | 0.014 |
| fast_cold, cap bcs | 0.419 LSB (1140) | 0.259 | 0.053 | 0.221 LSB (1140) | 0.160 | 0.022 |

Both worst figures lie inside the limits of 0.75 and 1.0 LSB. The switches'
device mismatch counts too, and at fast_cold the worst sample adds
0.155 LSB to the 0.264 LSB that signoff reads there without mismatch.
`tests/test_mc.py` holds the spread of B7's weight over 30 samples
on the schematic array against the kit's cmim mismatch, 1 % over the square
root of the area in µm² per unit, within 35 %.

A second calculation holds the bench: `tests/test_trim.py` solves every bit's
weight by nodal charge from the capacitances of the extracted array, with the
extracted switches' wiring on VX, VY and VYR, at typical, and each agrees with
the bench within 0.05 LSB.

`doc/crossings.rst` holds the switches, drivers and linearity benches at four
corners that break the locked pairs, from `make crossings` on 196525f. Every
binding row held at every crossing. The switches' rows come nearest their
limits at slow_light_passives, slow devices at 85 °C with light passives,
where `switches_vr_track` reads 0.158 LSB and `switches_vx_settle`
0.101 LSB.

The equation model's figures come from `make model` at 196525f, on 8 cores.
The proof held the model against ngspice on all 12 cases of `tests/cases/`.
Every case gave the same ranging code and code in both, none was a tie, and
the largest difference of the fractional codes was 0.00049 LSB, in
`injection`.

| Case | Ranging code | Code | Model | ngspice |
|---|---|---|---|---|
| `sensor_0p5pf` | 15 | 36 | 36.8524 | 36.8524 |
| `sensor_1p5pf` | 15 | 107 | 107.0994 | 107.0994 |
| `sensor_3pf` | 15 | 210 | 210.8077 | 210.8077 |
| `ranging_initial` | 190 | 106 | 106.1170 | 106.1170 |
| `offset_plus_10mv` | 15 | 208 | 208.1096 | 208.1096 |
| `offset_minus_10mv` | 17 | 210 | 210.7147 | 210.7147 |
| `vx_parasitic_50pf` | 15 | 210 | 210.8077 | 210.8076 |
| `injection` | 50 | 140 | 140.8308 | 140.8303 |
| `cap_bcs_cold` | 15 | 234 | 234.5444 | 234.5444 |
| `cap_wcs_hot` | 15 | 191 | 193.3121 | 193.3121 |
| `supply_step` | 15 | 207 | 209.5021 | 209.5021 |
| `array_parasitics` | 15 | 175 | 177.6713 | 177.6713 |

The same run gave these screen figures for the committed sizing file. The
highest and lowest codes are over every offset within ±10 mV.

| Screen figure | Value | Where |
|---|---|---|
| 3 pF highest code | 234.57, ranging code 16 | fast_cold, -6.8200 mV |
| 3 pF headroom | 20.43 codes | fast_cold |
| 3 pF lowest code | 190.66, ranging code 15 | slow_hot, +9.2489 mV |
| Ranging range | 3.053 pF of initial capacitance | fast_cold, -10 mV |
| Ranging floor | 14.87 codes | slow_hot, +10 mV |
| Offset gain error | -0.921 LSB | fast_cold, +10 mV |
| Supply shift | 0.466 LSB | fast_cold |

The comparator's sizes come from `kokon-tune optimise --problem comparator
--trials 24 --seed 5 --batch 4 --workers 5 --write-best` at 027443f, the
second of two searches on the bench that searches after both histories and
holds the memory and current rows. The problem guards the offset row by half,
so its candidates aim at the plan's 5 mV at the largest of 40 samples, and the
other rows by 20 %. The first search, seed 4 with 32 trials in the box before
it was widened, started at 6afda6d's sizes with neutralisers of a fifth of the
pair's width and found nothing feasible. Its best (trial 26) reached 5.59 mV
on the schematic, 0.6 mV over the aim, with 728 µV of noise at slow_hot, and
its widest pairs all pressed on the box's 20 µm. We widened the pair's bounds
to 32 µm and 1.6 µm and searched again from that best. Three of the second
search's 24 trials were feasible, the first after 860 simulator runs. The first
search started at d05ab35, whose bench differs from the committed one only in
the sample form's first step (16 mV and 10 steps, where the committed one
takes 32 mV and 11). The ledger in `runs/optimise.csv` names the commit at
which each run wrote its best, not the one it started at.

| Block | Run | Trials | Simulator runs | Best at its worst corner | Gate area |
|---|---|---|---|---|---|
| `comparator` | `--trials 32 --seed 4 --batch 4 --workers 6 --write-best` from d05ab35 | 32, none feasible | 1,376 | `comparator_noise` 728 µV at slow_hot, margin -0.137 against the guarded 640 µV, and the offset at 5.59 mV against 5 mV | 64.35 µm² |
| `comparator` | `--trials 24 --seed 5 --batch 4 --workers 5 --write-best` from 027443f | 24, 3 feasible | 1,032 | `comparator_offset` 4.16 mV at typical, margin +0.169 against the guarded 5 mV | 108.70 µm² |

The written best has a pair of 29.84/1.28 µm a side, 38 µm² against 15.6 µm²
before, neutralisers of 3.88 µm at the pair's length, and latch devices of
3.17 and 2.96 µm at 0.72 µm. A larger pair lowers the offset and the noise
together, and the neutralisers keep the charge it draws from moving the trip
between the loads, so the search was free to grow it. Its cost is gate area
and the delay, which rose from 1.7 ns to 2.5 ns at slow_hot against 30 ns.

`signoff run signoff/cdc.toml` on 1c04d3e, on 8 cores, gave these figures on
the extracted comparator. Its 40 mismatch samples at typical have trip points
on the 9.4 pF load of -0.68 mV on average with a sigma of 1.51 mV, and sample
14 is the worst at -3.28 mV. The trip points after a high and after a low
decision agree to the last step of the search at every corner.

| Row | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| `comparator_offset` | 3.281 mV (sample 14), 0.664 mV without mismatch | 0.570 mV | 0.773 mV | 10 mV |
| `comparator_noise` | 403 µV | 432 µV | 440 µV | 800 µV |
| `comparator_delay` | 1.74 ns | 2.48 ns | 1.21 ns | 30 ns |
| `comparator_trip_change` | 0.184 LSB | 0.171 LSB | 0.200 LSB | 0.5 LSB |
| `comparator_memory` | 0 LSB | 0 LSB | 0 LSB | 0.05 LSB |
| `comparator_current` | 3.31 µA | 2.80 µA | 3.89 µA | 8 µA |
| `kickback` | 0.0023 LSB | 0.0007 LSB | 0.0012 LSB | 0.1 LSB |

The cell is 716.9 µm² with 96.5 fF of wiring, over the 600 µm² that the plan's
area budget gives the comparator, which the `area` row on `cdc_core` will
judge. The `comparator_mismatch` fault raised the offset to 20.3 mV to
26.5 mV over all 40 samples. The same run on a32a68c, with the first search's
best, gave 7.41 mV at the largest of 40 samples, a sigma of 2.72 mV and
517 µV of noise at slow_hot.

`kokon-tune calculations --block comparator --workers 4` at b11d1be held the
written comparator against its second calculations at typical on the
schematic, with every check passed. The pair is 29.84/1.28 µm in 8 fingers a
side, with Id/gm of 0.174 V.

| Figure | Bench or samples | Second calculation | Ratio | Tolerance |
|---|---|---|---|---|
| Rms of one input device's drain, transient against `.noise` | 1.354 mV | 1.454 mV | 0.932 | 20 % |
| Offset sigma of the pair alone as drawn, 200 DC samples | 1.625 mV | 1.714 mV from Pelgrom's law | 0.948 | 15 % |
| Offset sigma of the pair alone with a finger an instance, 200 DC samples | 1.518 mV | 1.629 mV from Pelgrom's law | 0.932 | 15 % |
| Fitted noise with 600 µV of Gaussian input noise added, mean of eight seeds | 776.7 µV | 799.5 µV, root sum of squares | 0.971 | 20 % |
| Offset sigma of the bench, mismatch on every device, 40 samples | 1.891 mV | 1.714 mV, the pair as drawn | 1.103 | no limit |
| Input-referred noise, mean of eight seeds | 528.4 µV fitted, spread 5.7 % | 235.5 µV, the static estimate | 2.244 | no limit |

The larger pair brought the devices other than the pair down to a small share
of the offset, 1.891 mV with every device against 1.625 mV for the pair alone.
The same command on the start sizes follows.

`kokon-tune calculations --block comparator --workers 3` at 5aa824c, the
command of `make calculations-comparator` on three workers, held the
comparator bench against second calculations at typical on the schematic.
It took 20 minutes of wall time and 51 CPU-minutes.

| Figure | Bench or samples | Second calculation | Ratio | Tolerance |
|---|---|---|---|---|
| Rms of one input device's drain on a noiseless 13.4 kΩ and 150 fF, with the bench's random current | 1.068 mV from the transient | 1.180 mV from `.noise` over 1 MHz to 10 GHz | 0.905 | 20 % |
| Offset sigma of the pair alone as drawn, 200 DC samples | 2.691 mV | 2.717 mV from Pelgrom's law | 0.990 | 15 % |
| Offset sigma of the pair alone with a finger an instance, 200 DC samples | 2.837 mV | 2.566 mV from Pelgrom's law | 1.106 | 15 % |
| Fitted noise with 600 µV of Gaussian input noise added, mean of eight seeds | 789.9 µV | 816.6 µV, root sum of squares with the bench's own | 0.967 | 20 % |
| Offset sigma of the bench, mismatch on the pair alone, 40 samples | 2.090 mV | 2.717 mV, the pair as drawn | 0.769 | no limit |
| Offset sigma of the bench, mismatch on every device, 40 samples | 3.094 mV | 2.717 mV, the pair as drawn | 1.139 | no limit |
| Input-referred noise, mean of eight seeds | 553.9 µV fitted | 262.0 µV, the static estimate | 2.114 | no limit |

The random current sets the drain's rms within 10 % of `.noise`. The
transient carries white noise only, while `.noise` also integrates the
device's flicker noise down to 1 MHz, which we take to be the missing part.

Pelgrom's law uses the kit's 7 mV µm for the threshold and 0.5 % µm for the
current factor, with 3 nm each on width and length, and Id/gm of 0.186 V, read
from one input device with its twin and the tail on, gates at mid-supply and
drains at VDD. The DC samples hold the pair alone at that bias, with the tail
at its nominal, one mismatch sample of the kit's `mos_tt_mismatch` section for
each of the seeds 1 to 200. A sample's offset is the drains' difference over
gm, and the tests show that this difference, put on the gates, balances the
drains to within 1 % of it. The tolerance of 15 % is the 99.7 % chi-square
interval of the sigma of 200 samples, so it passes a right estimate and fails
a factor of 2. The pair as drawn gives 2.691 mV against 2.717 mV. We had read a
gap of 23 % from the bench's 40 samples, and put it down to the pair leaving
its bias as the drains fall. That does not hold. The seeds 1 to 40 were a low
draw. The bench gives 2.090 mV on them, and the first 40 of the same run's DC
samples give 2.065 mV, read from their logs. The 99 % interval of 40 samples
runs from 0.72 to 1.30 of the true sigma, too wide to test a factor. With every device drawn, the bench's 40 samples give 3.094 mV, so the
latch and the tail add about as much as the pair.

The extracted cell has an instance for each finger, and the kit draws every
mismatch term once an instance. The threshold and current factor terms go with
one over the root of an instance's area, so the six fingers of a side average
them back to the figure of the whole device. A 3.24 µm finger's width term is
six times the whole device's and the average of six takes it down by √6, so it
grows by √6. The length term is the same for a finger as for the whole device,
so the average takes it down by √6. The length term is the larger at 0.8 µm,
and the extracted pair's estimate comes out at 2.566 mV, under the 2.717 mV as
drawn. The DC samples with six instances a side give 2.837 mV. Had the length
term grown by √6 as well, the estimate would be 3.50 mV, and those samples
would sit 19 % under it.

The bench's fitted noise over the seeds 1 to 8, each the deck's `.option
seed` that drives `sgauss`, and again on a copy of each deck that adds a
Gaussian value to each noise trial's input level, drawn by numpy from the same
seed with a sigma of 600 µV and held through the trial:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Mean | Spread |
|---|---|---|---|---|---|---|---|---|---|---|
| Fitted noise | 531.0 µV | 622.8 µV | 557.2 µV | 568.5 µV | 577.2 µV | 545.1 µV | 541.6 µV | 488.1 µV | 553.9 µV | 7.0 % |
| With 600 µV added | 758.3 µV | 812.6 µV | 772.3 µV | 779.9 µV | 968.5 µV | 847.5 µV | 635.1 µV | 745.1 µV | 789.9 µV | 12.0 % |

The spread is the sample sigma over the mean, and the command fails it over
10 %. The 392 decisions of the noise trials bring it to 7.0 %, where the
98 decisions of the earlier bench scattered by about 19 %. The added noise
raises the mean fit to 0.967 of the root sum of squares of the bench's own
mean and 600 µV, which is held within 20 %. An added noise of twice or half
the stated sigma would read 1.62 or 0.77 of it.

The static estimate takes the pair's thermal noise, 4.46 nV/√Hz at the input,
over the bandwidth of one integration, di_x's 16.84 fF falling 1.65 V at
192 µA in 145 ps. The fitted noise is 2.1 times that. The estimate leaves out
the latch devices, whose noise the bench carries and which still count while
the latch has little gain, and it takes the pair's gm at its starting bias
for the whole fall, so we read the ratio as the latch's share and the
model's roughness together.

`kokon-tune mc --bench comparator --samples 200 --seed 1001 --workers 3` at
1c04d3e, the comparator part of `make mc`, ran the sample form on the
extracted comparator at the written sizes, at typical, in 380 s of wall time
and 1,096 s of ngspice CPU. Every sample is in `runs/mc_comparator.csv`.

| Samples | Largest offset (seed) | Mean trip on 9.4 pF | Sigma |
|---|---|---|---|
| 200, seeds 1001 to 1200 | 5.156 mV (1009) | -0.560 mV | 1.864 mV |

Every sample lies inside the 10 mV of `comparator_offset`, the largest by
4.8 mV. The same command at 06157ac, on the start sizes with the
neutralisers, gave 9.219 mV at seed 1016 with a sigma of 2.683 mV.

`doc/engine_study.rst` compares worst-corner TPE, typical-only TPE, random
search and NSGA-II on the array problem's derived form over ten seeds, from
one run of `kokon-tune study` at bd0810c, sets the figures of the
four-variable form at 94a6ac9 beside them, and gives the worker benchmark's
ratios. Every search's first trial, the committed sizing moved into the box,
holds at every corner, so every search had a feasible candidate at its first
trial in every seed, and that count no longer tells the searches apart. After
the twelve trials that it shares with random search, worst-corner TPE kept a
median of 56.5 of its 120 trials feasible at every corner, and random search
10. Every feasible best holds 205.6 to 206.2 codes, so on the objective the
searches differ by less than a code. What the array trades is its area, which
NSGA-II's fronts show from 12,073 µm² up.

Of the specification's benches the linearity, comparator and kickback benches
are built, beside the switches and drivers benches of our own rows, so the
verdict is `SIGNOFF OPEN`.
`doc/design_review.rst` lists the findings of the design review and where
each is covered.
