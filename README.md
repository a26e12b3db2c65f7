# beilna

beilna is a single-ended receive LNA hard macro for the 2.11 to 2.17 GHz band on IHP SG13G2. A
power-constrained simultaneous noise and input match (PCSNIM) cascode, inductively degenerated and
with its capacitor across the input device, drives a quasi-floating-gate (QFG) class-AB voltage
follower into 50 ohm. The follower is the technique the IP is built around. A static pin, GAIN_HI,
steers three quarters of the cascode current into a dump node for a gain step near 12 dB while the
input match stays put. A second static pin, EN, turns the whole analog macro off by shorting IBIAS
to VSS. The supply enters through a bond wire, a series rppd and a damped cap_cmim decap, and a
second RC section feeds the RF load. Every device is sg13_lv MOS, rppd, rhigh or
cap_cmim. Lg, Ls and Ld are lumped inductors with a Q of 10. The rest of the macro,
beilna_macro, is drawn from the kit's PCells: layout/core.py draws the core (cascode, steering
pair, bias mirror, follower and the EN switch), and layout/macro.py places it with the supply network, gain_drv,
Cin, Cout, Cd and Rdamp. Every transistor figure below is taken on the extracted macro in its
package, where every pad reaches the board through a bond wire.
beilna_ctrl, a small synchronous block on the digital supply, synchronises GAIN_HI and EN to the
61.44 MHz baseband clock. A Verilog-A model, fitted at each corner from block runs on the
extracted macro, takes the circuit's structure (input network, drain tank, follower, the VDD pin's
network and the supply's path to the output) and carries each mode's gain and port impedances
from 1.5 to 3 GHz, its compression, its supply current under drive, and the off state.
The datasheet is doc/datasheet.rst.

```
 VDD --bond wire--Rs--+--VDD_chip--Rf--+--VDD_rf
                      |                |
            C_hf || (R_d + C_bulk)    C_f       VDD_rf feeds Ld, Cd, Rdamp, the cascode gate, R_L

                   VDD_rf                         VDD_chip
                     |                               |
                Ld || Cd || Rdamp                 R_dump
                     |                               |
 RFIN -Cin-Lg-+    drain --Cc1--> QFG follower    dump --C_dump-- VSS
              |      |              (node c) --Cout--> RFOUT
         Rg --+    [M2a] gate VDD_rf                [M2b] gate from gain_drv
              |      +-------- cascode node -----------+
              |    [M1] Cex across gate and source
              |      |
       bias_mirror   Ls -- LS_RTN        IBIAS --> bias_mirror;  GAIN_HI --> gain_drv
                                         EN --> power_down, which shorts IBIAS to VSS
```

## 1. Results

The table below holds the worst figure over the four corners (tt, ss_cold, ss_hot, ff_cold) of
each row of the specification and of the project's own rows. Every figure was made by `signoff
run signoff/beilna.toml` in `.ci/run` on a clean clone of commit de0beab, on the extracted macro
(Magic, capacitance only) in its package, with the inductors from their SPICE netlist and, in the
transient rows, the routed beilna_ctrl on the kit's standard-cell subcircuits. follower_step and
the core's area are taken on the extracted core alone, and the model rows on the Verilog-A model
fitted at each corner against the extracted macro of the same run. The mismatch rows cover 30
samples at each corner, on signoff's default seeds 1 to 30. doc/results.rst gives every row at
every corner.

| row | limit | worst | corner | tt |
|---|---|---|---|---|
| S21 at 2.14 GHz, high gain | 11 to 18 dB | 12.78 dB | ss_hot | 14.35 dB |
| S21 under mismatch, 30 samples | 11 to 18 dB | 12.18 dB (range 12.18 to 15.08 dB) | ss_hot | sigma 0.313 dB |
| gain step | 9 to 15 dB | 11.73 dB | ss_cold | 12.11 dB |
| gain step under mismatch, 30 samples | 9 to 15 dB | 11.54 dB (range 11.54 to 12.31 dB) | ss_cold | |
| NF at 2.14 GHz, high gain | at most 4.5 dB | 3.49 dB | ss_hot | 2.58 dB |
| worst S11 in band, high and low gain | at most -8 dB | -15.7 dB | ff_cold | -19.6 dB |
| worst S22 in band, high and low gain | at most -10 dB | -12.9 dB | ff_cold | -16.2 dB |
| supply rejection at 2.14 GHz | at least 15 dB | 18.9 dB | tt | 18.9 dB |
| decap peaking | at most 1 dB | 0 dB | every corner | 0 dB |
| least K, 0.1 to 10 GHz, both modes | above 1 | 300 | ff_cold | 310 |
| power | at most 12 mW | | | 7.03 mW |
| IIP3 at -40 dBm per tone (stretch) | at least -10 dBm | | | -8.11 dBm |
| IM3 slope, -40 to -35 dBm per tone (own row) | 2.9 to 3.1 | | | 3.05 |
| IIP3 at -30 dBm per tone (own row, reported) | | | | -8.73 dBm |
| follower's share of the current (reported) | | | | 25.8 % |
| core area, bounding box (reported) | | | | 8482 um2 |
| macro area less the inductors, bounding box (own row) | at most 180,000 um2 | | | 167,044 um2 |
| MIM in the macro, drawn GDS (own row) | at most 87,400 um2 | | | 83,524 um2 |
| Metal5 density over the macro, drawn GDS (own row, reported) | | | | 55.5 % |
| transient gain, -40 dBm tone, with beilna_ctrl | 11 to 18 dB | 12.67 dB | ss_hot | 14.32 dB |
| transient gain step, with beilna_ctrl | 9 to 15 dB | 11.69 dB | ss_cold | 12.09 dB |
| start-up settling | at most 1000 ns | 63 ns | ss_cold | 13 ns |
| idle output, peak to peak | at most 1 mV | 5.9e-10 mV | ff_cold | 2.8e-10 mV |
| follower step overshoot (extracted core) | at most 25 % | 0.81 % | ff_cold | 0.70 % |
| VDD current with EN low, IBIAS driven (own row) | at most 1 uA | 0.022 uA | ss_hot | 0.011 uA |
| wake-up from EN rising (own row) | at most 1000 ns | 158 ns | ss_cold | 117 ns |
| model S21 less transistor S21 at 2.14 GHz, both modes (model) | at most 1 dB | 0.34 dB | ff_cold | 0.19 dB |
| model's own S21, high gain (model) | 11 to 18 dB | 12.55 dB | ss_hot | 13.78 dB |
| model's own gain step (model) | 9 to 15 dB | 11.77 dB | ss_cold | 12.15 dB |
| model S21 against the transistors over the band, both modes (model) | at most 1 dB | 0.40 dB | ff_cold | 0.27 dB |
| model S21 against the transistors, 1.5 to 3 GHz, both modes (model, own row) | at most 1 dB | 0.50 dB | ff_cold | 0.47 dB |
| model S11 and S22 against the transistors in band, complex (model, own rows) | at most 0.1 | 0.039 | ss_hot | 0.036 |
| model supply to output, 10 MHz to 10 GHz, both modes (model, own row) | at most 3 dB | 0.51 dB | ff_cold | 0.51 dB |
| model input P1dB against the transistors, both modes (model, own row) | at most 1 dB | 0.19 dB | ss_hot | 0.09 dB |
| model supply current at rest, both modes (model, own row) | at most 5 % | 0.08 % | ss_hot | 0.07 % |
| model supply current under drive, both modes (model, own row) | at most 5 % | 1.51 % | ff_cold | 0.91 % |
| noise-figure arithmetic on a 6 dB pad (own row) | at most 0.02 dB | 1.4e-6 dB | ss_hot | |

In that run every S21 sample lies at least 1.18 dB inside the row (the least margin is at
ss_hot), which says nothing of seeds that the run did not use. IIP3 is a stretch row that gates
nothing. It is taken at -40 dBm per tone, where the IM3 slope is 3.05, and the figure at -30 dBm
per tone is the large-signal figure that two strong blockers see (doc/notes/07-iip3-stretch.rst).
Rg, the input device's gate feed, was cut to a third (near 1.3 kohm) for the wake-up, which cost
0.14 dB of S21 and 0.14 dB of NF at ss_hot against the lean macro (doc/notes/28-slow-wake-up.rst
and 36-tran-bench-time.rst).

The drawn core passes `signoff run signoff/beilna_core.toml`, and the drawn macro passes
`signoff run signoff/beilna_macro.toml` (SIGNOFF PASS in the same run): no error in the kit's
KLayout DRC deck, an LVS match, the locked core_step row on the extracted core, and the locked
macro_supply_rejection row on the extracted macro. signoff's lef check holds lef/beilna_macro.lef
true of the drawn macro, and its rebuilt check holds it equal to the one written in the run. Own
rows of signoff/beilna.toml run once on each GDS and are listed below.

| row | limit | core | macro |
|---|---|---|---|
| largest distance from N+ outside an NWell to a substrate tie (LU.b) | at most 20 um | 12.0 um | 12.0 um |
| wide-line spacing violations, Metal1 to Metal5 and TopMetal2 | 0 | 0 | 0 |
| mismatches of the kit's KLayout LVS deck against a CDL view | 0 | 0 | 0 |
| violations of the kit's KLayout antenna rules | 0 | 0 | 0 |

The transient rows run on netlists/beilna_top.spice, where the routed beilna_ctrl (the kit's
standard-cell subcircuits on VDDD) drives gain_drv and beilna's EN, with CLK running and RST_N
released at 1 ns. The macro is off until the synchronised EN reaches it at 67 ns, and the windows
open at fixed times after the slowest corner's wake-up (benches/tran.spice). The off-current and
wake-up rows come from benches/wakeup.spice on beilna, with no RF tone (doc/notes/27-power-down.rst).
The model's rows hold it to the transistors across frequency, supply, drive and mode
(doc/notes/30-model-structure.rst). The logic's rows run once, from the same configuration, and
are listed below.

| row | limit | figure |
|---|---|---|
| failed checks of the self-checking Icarus bench (RTL) | 0 | 0 of 80590 checks |
| outputs unknown after reset, Icarus (RTL) | 0 | 0 of 104 checks |
| outputs not low in reset, Icarus (RTL, own row) | 0 | 0 |
| routing and antenna violations of the stock OpenROAD flow (routed) | 0 | 0 |
| worst setup slack, slow and fast, 5 % derate (routed) | at least 0 ns | 1.56 ns (slow) |
| worst hold slack, slow and fast, 5 % derate (routed) | at least 0 ns | 0.144 ns (fast) |

In that run the three configurations ended in SIGNOFF PASS, with the five planted faults caught.
The clean-clone run of commit 16e5337 (section 2) ended in SIGNOFF PASS in all four
configurations, beilna_diff's included, with six planted faults caught, and signoff/pending lists
beilna_diff's drawn core alone, which is not drawn yet. `make plots`
draws the S-parameters at tt on the extracted macro in doc/plots/sparam_tt.png, the drawn core in
doc/plots/core_layout.png and the macro with its inductor keep-outs in doc/plots/macro_layout.png.

## 2. Use

The first command builds the GDS and runs the whole sign-off, and the second passes the tests.
Each does all the set-up it needs on a fresh machine (Debian's python3-venv, then a virtual
environment in build/ with the packages of requirements.txt from PyPI).

```
make signoff
make test
```

`.ci/run` installs what it uses, then calls `make test` and `make signoff`. On a clean clone of
commit de0beab it took 923 s of wall time on this machine (8 cores), with the Debian packages
already in place, against CI's budget of 20 minutes. Two earlier clones went over it (2091 s and
1236 s, the datasheet's section 11), and the same figures came out of all three but the -30 dBm
IIP3, whose step was then doubled (-8.76 to -8.73 dBm). The longest benches are iip3 at tt (about 11 minutes with the
others running), tran (about 9 to 10 minutes a corner) and the model bench (about 5 minutes a
corner). A clean clone of commit 16e5337, which adds beilna_diff's configuration (about 50 s
of its own), took 1047 s against the 25 minutes that CI is budgeted with the variant, while two
other ngspice runs shared the machine, and gave every row of beilna the same figure as
de0beab's run. While designing,
`make bench BENCH=sparam CORNER=ss_hot` runs one bench at one corner on the extracted macro, and
`make gds` rebuilds build/gds/beilna_core.gds, build/gds/beilna_macro.gds and the macro's LEF in
build/lef/, which `make lef` copies to the committed lef/beilna_macro.lef (signoff's rebuilt check
fails while the two differ). `make model` compiles model/beilna.va with
OpenVAF, `make ctrl` reruns the stock flow and rewrites netlists/beilna_ctrl.spice (the
logic_flow bench fails while the committed netlist differs from the routed one), and
`make model-sweeps` runs the model bench at tt and draws the model's curves against the
transistors' from that run folder (model/sweep.py, plots in doc/plots/). Two targets run outside CI from
design/beilna_design.toml, which adds the crossings of the ranges to the sign-off corners:
`make margins` prints every stack's headroom at ss_cold on the schematic, and `make crossings`
runs each block's shortest benches at the five crossings (doc/notes/09-crossings.rst).
`make sensitivity` runs the supply, sparam and step benches in the package variants of
design/package/ (ground, wire length, coupling in two pad orders, VSS count), and `make
pad-count` the VSS count alone (doc/notes/15-package-ground.rst). `make supply-sweep` runs the
supply network's sweep (doc/notes/25-supply-for-the-package.rst).

The project needs the sign-off command `signoff`, with ngspice 45, OpenVAF, Icarus Verilog,
Yosys, OpenROAD and the stock OpenROAD flow scripts under $FLOW_HOME, and the IHP SG13G2 kit under
$PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## 3. Ports

The ports of beilna_top are listed below. The analog macro beilna has the first eight, with
GAIN_HI and EN acting directly, and every small-signal bench uses it. In beilna_top both pass
through beilna_ctrl.

| port | direction | level | function |
|---|---|---|---|
| RFIN | in | 0 V DC, 50 ohm | RF input, AC-coupled on chip |
| RFOUT | out | 0 V DC, 50 ohm | RF output, AC-coupled on chip |
| VDD, VSS | supply | 1.14 to 1.26 V | analog supply and ground |
| LS_RTN | ground | 0 V | Ls's return, on a ground pad of its own |
| IBIAS | in | current into the pin | 200 uA reference from the bench |
| GAIN_HI | in | CMOS, asynchronous | 1 selects high gain, 0 low gain, three CLK cycles later |
| EN | in | CMOS, asynchronous | 1 turns the analog macro on, 0 turns it off, three CLK cycles later in beilna_top |
| VDDD, VSSD | supply | 1.14 to 1.26 V | digital supply and ground of beilna_ctrl |
| CLK | in | CMOS, VDDD levels | 61.44 MHz baseband clock |
| RST_N | in | CMOS, VDDD levels | reset, asserted low at once, released on CLK, forces low gain and EN off |

### 3.1 Package

Every pad reaches the board through a bond wire of 1 nH and 0.5 ohm (benches/surroundings.spice),
and a 1 pF die attach ties the die's VSS to the board. RFIN's 50 ohm source is on the board, and
RFOUT's 50 ohm load is on the die's VSS, because the output feeds an on-chip mixer, so RFOUT has
no wire. The pads are listed below in their order along the pad ring.

| pad | note |
|---|---|
| RST_N | beilna_top only |
| CLK | beilna_top only |
| VDDD | beilna_top only |
| VSSD | beilna_top only |
| VSS | die's ground |
| VDD | analog supply, between two VSS pads |
| VSS | die's ground |
| EN | static enable pin |
| GAIN_HI | static gain pin |
| IBIAS | reference current |
| VSS | die's ground |
| RFIN | RF input |
| VSS | die's ground, between RFIN and LS_RTN |
| LS_RTN | Ls's own return, part of Ls, so the lumped Ls is 0.5 nH |
| VSS | die's ground |
| VSS | die's ground |

The input match holds the RFIN wire inside Lg and the LS_RTN wire inside Ls, so coupling between
those two wires detunes it, and a VSS pad is placed between them. VDD sits between two VSS pads,
whose opposite currents lower the supply loop's inductance. Those two VSS wires then carry most of
the decap's return current, so EN, GAIN_HI and IBIAS, which carry no RF current, are placed
between them and the input pads. The die's VSS has six wires, the fewest that keep the supply
rejection at 18 dB or more at every corner. doc/notes/15-package-ground.rst gives the sensitivity
runs behind the order and the count.

LS_RTN is a pin of beilna, which holds the inductors, and not of beilna_macro, because the pad
belongs to the chip's pad ring. beilna_macro's pins are the seven ports of beilna, the inductors'
ends (lg_in, gate, src, vdd_rf, drain) and vdd_chip and node_a, which the supply and startup
benches read. GAIN_HI and EN drive gates alone, so the chip must keep its wires to those pins
short or give them an antenna diode.

## 4. Layout

beilna_macro is drawn by layout/macro.py, which reads build/gds/beilna_core.gds, draws the supply
cell (layout/supply.py) and gain_drv (layout/gain_drv.py), places the three, and adds Cin, Cout,
Cd and Rdamp from the kit's PCells with the wiring between them. The supply network fills the
south part: the damped decap is an array of two rows of six equal 8.3 pF plates (two for C_hf,
four for C_bulk, five for C_f and one for C_dump), with their VSS bottom plates joined on one
Metal5 grid and each supply section's top plates on TopMetal1. Rs lies flat under a C_hf plate
above the VDD bus, and R_d, Rf and Rdump stand in the two 10 um channels on either side of the
C_hf column, so that each section's series resistance is drawn. VDD and VSS leave on the south
edge. The core sits above the C_hf column, with gain_drv at the west end of the channel between
the supply and the core, Cin (two 57.7 um plates, because one MIM may hold at most 5625 um2) and
the RFIN, lg_in, gate and src pins on the west edge, a 9 ohm rppd from the core's out to Cout, Cout and RFOUT on the east edge, and Cd,
Rdamp, drain and vdd_rf on the north edge. vdd_chip, dump and vdd_rf run on 6 um of TopMetal1,
which holds the macro's largest current of 7.5 mA many times over at the kit's densities for
105 C. EN leaves the west edge 3 um north of GAIN_HI and runs on Metal3 past gain_drv and along
the channel to the core's Metal4 stub. It joins the stub through Via3 alone, so the run is not yet
on the inverter's gates while Metal3 and the layers below are etched, and adds nothing to the
kit's antenna ratio (Ant.b). The floorplan is given in doc/notes/24-lean-supply-layout.rst. The
picture below (doc/plots/plot_macro.py) shows the three inductors as keep-outs, each the kit's
inductor2 PCell at 10 um width and 2.1 um spacing with the turns and inner diameter that give its
value by the modified Wheeler expression, plus 25 um.

![beilna_macro with its inductor keep-outs](doc/plots/macro_layout.png)

The macro drawn at commit 6e77689 measures 477.2 by 350.05 um (167,044 um2), and 636,734 um2 with
the three keep-outs (doc/plots/plot_macro.py). It holds 83,524 um2 of MIM, of which the decap
plates take 66,603 um2, under half of the kit's recommended total for a whole chip (MIM.gR,
174,800 um2). The kit's density deck (run_drc.py --density_only) gives 55.5 percent of Metal5
over the macro, inside the kit's 60 percent maximum. The minimum densities are left to the
chip's fill.

beilna_core is drawn by layout/core.py, one kit PCell at a time, with its wiring typed out for
this core. The RF path runs west to east: Cex and the gate and source pins on the west, M1 with
M3 and M4 at the end of its row in one substrate ring, the steering row above it, and the
follower in a second ring to the east, with Cc1 and Cbat above. The PMOS mirror lies under both
rings, in two rows in one NWell. The EN inverter and the IBIAS switch sit in the gap between the
two rings, above the mirror block, with the inverter's PMOS in a notch of the mirror's NWell
(doc/notes/27-power-down.rst). Every pin ends on the core's edge. The two rings meet only at
the vss pin. The gate, drain and out nets run on Metal3, and the quasi-floating gates (g2 and
node b) on Metal5. The matching that the circuit relies on is listed below.

| pair | ratio | arrangement |
|---|---|---|
| M2a : M2b | 1 : 3 | 6 um units of two fingers in one row (BBABBBABBBABBABBBABBBABB), shared cascode-node source, dummy poly at each end |
| M3 : M1 | 1 : 24 fingers | one 5 um finger in M1's row, same orientation, same ring, dummy poly on both sides |
| M4 : M3 | 1 : 1 | one finger beside M3 in the same row, one gate bar |
| Mref1 : Mbuf1 | 1 : 8 | units of two 6.25 um fingers, one Mref1 unit in the middle of Mbuf1's eight (BBBBABBBB), one row, dummies at the ends |
| Mref2 : Mbuf2 | 3 : 16 fingers | same 6.25 um fingers and orientation, side by side; Mref2 is 1.5 times an eighth of Mbuf2, because its low V_ds would hold node d under node c |
| M6 : M5 : M7 | 70 : 90 : 14 fingers | two rows in one NWell, 18 M6, 45 M5, 17 M6, 7 M7 above and 17, 45, 18, 7 below, so that M6 and M5 share one centroid, dummy poly at both ends and in every gap |

Every MIM has its top plate on the higher-impedance node (the gate for Cex, g2 for Cc1, node b
for Cbat, lg_in for Cin, out_rs (behind Rout) for Cout, drain for Cd). Vias cover only the half of each finger
nearer its bus, which keeps the facing source and drain strips short on Metal2
(doc/notes/10-extracted-tank.rst). The own rule measures, the kit's LVS deck and the kit's
antenna rules run from signoff/beilna.toml on the core and on the macro, because a configuration
of kind analog only runs command benches that read the extracted netlist
(doc/notes/12-rule-benches-placement.rst).

## 5. Files

The blocks are hand-written SPICE subcircuits, one to a file, with the reason for each size
beside the device.

| file | contents |
|---|---|
| netlists/lna_stage.spice | M1 with Cex and the gate feed Rg, steering pair M2a and M2b |
| netlists/bias_mirror.spice | M3 diode on IBIAS, the NMOS-PMOS mirror for I_b1, the cascode-reference bias |
| netlists/qfg_follower.spice | Cc1, Mbuf2, Mbuf1 with its QFG gate (Rb1, Cbat), R_L, Mref1, Mref2, Rb2 |
| netlists/power_down.spice | EN inverter on vdd_chip, the NMOS switch from IBIAS to VSS and the clamps on vcasc and ib1 |
| netlists/beilna_core.spice | the four blocks above, the drawn cell |
| netlists/supply.spice | Rs, the damped decap, Rf and C_f, R_dump and C_dump |
| netlists/inductor_q10.spice | lumped inductor with its series resistance for Q = 10 at 2.14 GHz |
| netlists/gain_drv.spice | three inverters on VDD_rf and the RC on the M2b gate |
| netlists/beilna_macro.spice | the drawn macro: core, supply, gain_drv, Cin, Cout, Cd and Rdamp |
| netlists/beilna.spice | beilna_macro with Lg, Ls and Ld |
| netlists/beilna_ctrl.spice | the routed beilna_ctrl, typed out by flow/verilog_to_spice.py (generated) |
| netlists/beilna_top.spice | beilna with beilna_ctrl, used by the tran bench alone |
| netlists/diff_stage.spice, netlists/diff_follower.spice | beilna_diff's two input halves with their steering pairs, and its follower |
| netlists/beilna_diff.spice | beilna_diff: its blocks, Cin, Lg, Ls, Ld, Cd, Rdamp, Rout and Cout per half, and estimated wire loads |
| rtl/beilna_ctrl.sv | GAIN_HI and EN synchronisers and registers, with their reset synchroniser |
| benches/logic/ | self-checking Icarus bench, reset test and logic_sim.py |
| flow/ | stock OpenROAD flow configuration, SDC, run_flow.py and verilog_to_spice.py |
| model/ | Verilog-A model, its wrapper in the macro's pin order and the sweeps |
| layout/draw.py | shapes, via stacks and kit PCells shared by the drawn cells |
| layout/core.py | the drawn core, written to build/gds/beilna_core.gds |
| layout/supply.py, layout/gain_drv.py | the decap array with the supply sections, and gain_drv with Rg and Cg |
| layout/macro.py | the drawn macro, written to build/gds/beilna_macro.gds |
| layout/antenna.py | count of the kit's KLayout antenna rule violations on a GDS cell |
| layout/kit.py | paths of the kit's own DRC and LVS scripts |
| layout/spiral.py | inductance of an octagonal spiral, which sizes the keep-outs of the picture |
| layout/rules.py | own measure of LU.b and the wide-line spacing on the GDS |
| layout/footprint.py | MIM total and Metal5 density of a GDS cell |
| layout/lef.py, lef/beilna_macro.lef | the macro's LEF abstract, written from the drawn GDS (generated, committed) |
| layout/cdl.py, layout/kit_lvs.py | CDL view of a drawn cell and the run of the kit's KLayout LVS deck |
| benches/*.spice | plain ngspice testbenches around benches/fixture.spice, with the package in surroundings.spice and the board's sources in board.spice |
| benches/diff/ | beilna_diff's testbenches, its fixture and its package |
| beilna_meas/ | measurement code of the sparam, four-port and iip3 benches, the model's fit and its bench (Python, numpy, scipy, scikit-rf) |
| signoff/ | the locked limits, the four configurations and the pending list |
| design/beilna_design.toml, design/beilna_diff_design.toml | margins and crossings of beilna and beilna_diff, outside the sign-off |
| design/package/ | the package's ground variants of the sensitivity runs |
| design/supply/ | the supply network sweep of `make supply-sweep` |
| tests/ | pytest tests, their cases and the planted faults (tests/faults/) |
| doc/ | datasheet, design review, design notes, plots and their scripts |

Six faults are planted by signoff in a copy of the project and must be caught. In
tests/faults/driver_skips_restoring_inverter.patch the drawn M2b gate driver takes the wrong inverter,
which the gain_step row catches. In tests/faults/follower_ring_without_ties.patch the follower
ring is drawn with well ties, which the LU.b row catches. In
tests/faults/damping_resistor_not_rescaled.patch the drawn Rdamp is widened without being
lengthened, and the high-gain S21 of the extracted macro (row s21) falls out of its range. The
fault was first aimed at the model's own S21 (row model_gain), which also catches it, but it
reran the model bench on the faulty macro at every corner for 17 minutes of CI. In
tests/faults/reset_release_not_synchronised.patch RST_N clears the gain flops directly, which the
logic bench catches. In tests/faults/ibias_switch_left_out.patch the drawn core has no IBIAS
switch, so M1 keeps its current with EN low, which the off_current row of the wakeup bench
catches. In tests/faults/diff_cex_not_resized.patch beilna_diff's N half keeps beilna's Cex, so
the two halves resonate apart, which the amplitude_imbalance row of its balance bench catches
(1.45 to 1.83 dB at tt on a patched copy, against 0.5 dB).

## 6. beilna_diff, the differential variant

beilna_diff is beilna's fully differential variant for a receiver with a balanced mixer: 100 ohm
differential in, 100 ohm differential out (two 50 ohm loads on the die's VSS), with the same band,
supply, package, gain step, EN and IBIAS. Two mirrored halves of the input stage and steering pair
(netlists/diff_stage.spice) drive two followers (netlists/diff_follower.spice), and beilna's
bias_mirror, power_down, supply and gain_drv are placed once, unchanged. Each half runs near five
sixths of beilna's input-device current, with C_T sized with its g_m. Ls_p and Ls_n hold all of
the differential degeneration, and the LS_RTN wire carries the common-mode current alone. Both
followers' reference stacks share one ib1, so only the followers' own Mbuf1 devices unbalance the
output. It is a schematic with estimated wire loads, and its drawn core is not drawn yet
(signoff/pending). beilna_ctrl is not part of it. netlists/beilna_diff.spice holds the variant
and benches/diff/ its package and benches (doc/notes/37-diff-mismatch-split.rst and
38-differential-variant.rst).

```
 RFIN_P -Cin-Lg-+- M1p (Cex) --+-- M2ap --+-- tank P --Cc1-- follower P --Rout--Cout-- RFOUT_P
                |              +-- M2bp --> dump                  ^
           Rg --+            Ls_p                                 |
       bias_mirror             +-- LS_RTN (one wire, common mode)  ib1, vcasc (shared)
           Rg --+            Ls_n                                 |
                |              +-- M2bn --> dump                  v
 RFIN_N -Cin-Lg-+- M1n (Cex) --+-- M2an --+-- tank N --Cc1-- follower N --Rout--Cout-- RFOUT_N
   tank P and tank N: 5 nH halves from VDD_rf, each with Cd and Rdamp
   supply, gain_drv (both M2b gates) and power_down (EN) as in beilna
```

The ports of beilna_diff are listed below.

| port | direction | level | function |
|---|---|---|---|
| RFIN_P, RFIN_N | in | 0 V DC, 100 ohm differential | RF input pair, AC-coupled on chip |
| RFOUT_P, RFOUT_N | out | 0 V DC, 100 ohm differential | RF output pair, AC-coupled on chip |
| VDD, VSS | supply | 1.14 to 1.26 V | analog supply and ground |
| LS_RTN | ground | 0 V | common return of Ls_p and Ls_n, on a ground pad of its own |
| IBIAS | in | current into the pin | 200 uA reference from the bench |
| GAIN_HI | in | CMOS, static | 1 selects high gain, 0 low gain |
| EN | in | CMOS, static | 1 turns the variant on, 0 turns it off |

The table below holds the worst figure over the four corners of each row of
signoff/beilna_diff.toml, all of them the project's own. Every figure comes from `signoff run
signoff/beilna_diff.toml` in `.ci/run` on a clean clone of commit 16e5337, on the schematic in
the package of benches/diff/surroundings.spice, and the mismatch rows cover 30 samples at each
corner on signoff's default seeds. doc/results_diff.rst gives every row at every corner.

| row | limit | worst | corner | tt |
|---|---|---|---|---|
| Sdd21 at 2.14 GHz, high gain | 11 to 18 dB | 13.00 dB | ss_hot | 14.41 dB |
| Sdd21 under mismatch, 30 samples | 11 to 18 dB | 12.43 dB (range 12.43 to 15.20 dB) | ss_hot | |
| gain step | 9 to 15 dB | 11.53 dB | ss_hot | 12.07 dB |
| gain step under mismatch, 30 samples | 9 to 15 dB | 11.47 dB (range 11.47 to 12.44 dB) | ss_hot | |
| NF at 2.14 GHz, 100 ohm differential source | at most 4.5 dB | 3.59 dB | ss_hot | 2.79 dB |
| worst Sdd11 in band, high and low gain | at most -8 dB | -13.6 dB | ff_cold | -18.0 dB |
| worst Sdd22 in band, high and low gain | at most -10 dB | -12.8 dB | ff_cold | -15.3 dB |
| least K of the differential two-port, 0.1 to 10 GHz, both modes | above 1 | 213 | ff_cold | 228 |
| least K of the common-mode two-port, 0.1 to 10 GHz, both modes | above 1 | 185 | ff_cold | 227 |
| Scd21 below Sdd21 in band, both modes, 30 samples | at least 25 dB | 36.1 dB | tt | |
| amplitude imbalance in band, both modes, 30 samples | at most 0.5 dB | 0.26 dB | tt | |
| phase imbalance in band, both modes, 30 samples | at most 3 degrees | 0.73 degrees | ss_hot | |
| supply tone at the differential output, 30 samples | at least 15 dB | 50.0 dB | ff_cold | |
| decap peaking | at most 1 dB | 0 dB | every corner | 0 dB |
| power, both halves | at most 12 mW | | | 11.28 mW |
| start-up settling | at most 1000 ns | 118 ns | ss_cold | 72 ns |
| idle output of either side, peak to peak | at most 1 mV | 7.3e-10 mV | ff_cold | 5.1e-10 mV |
| VDD current with EN low, IBIAS driven | at most 1 uA | 0.030 uA | ss_hot | 0.017 uA |
| wake-up from EN rising | at most 1000 ns | 217 ns | ss_cold | 167 ns |
| noise-figure arithmetic on a balanced pair of 6 dB pads | at most 0.02 dB | 1.4e-6 dB | ss_hot | |

Identical halves give no mode conversion, no imbalance and no supply tone at the differential
output, so those rows read the mismatch samples alone, with Scd21 floored 100 dB below Sdd21. On
100 samples of other seeds (`--samples 100 --seed 3`, commit 2ba2f11) the worst amplitude
imbalance was 0.40 dB and the worst phase imbalance 1.04 degrees, at tt and ss_cold. `make
diff-crossings` runs the variant's benches at the five crossings, where every row held but power,
which is set at tt and reads 12.50 mW at ff_cold_wcs (1.26 V). `make diff-margins` prints the
headroom at ss_cold. The sparam bench writes every S_i_j with wrdata, in the port order RFIN_P,
RFIN_N, RFOUT_P, RFOUT_N, and beilna_meas/fourport.py turns the four-port data into mixed-mode
parameters with scikit-rf.
