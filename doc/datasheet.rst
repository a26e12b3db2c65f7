==========================================================
beilna, 2.11 to 2.17 GHz receive LNA on IHP SG13G2
==========================================================

1. Description
==============

beilna is a single-ended low-noise amplifier hard macro for the 2.11 to
2.17 GHz receive band of a cellular transceiver. It gives 12.8 to 14.5 dB of
gain into 50 ohm with a noise figure of 3.5 dB at worst, and a gain step near
12 dB that leaves the input match in place. Its IIP3 is -8.1 dBm at the
typical corner. The supply is 1.14 to 1.26 V and the analog part draws
7.0 mW at the typical corner. The drawn macro takes 167,044 um2 without its
three inductors, and 83,524 um2 of MIM, under half of the kit's recommended
total for a whole chip.

The input stage is a power-constrained simultaneous noise and input match
(PCSNIM) cascode, inductively degenerated, with a capacitor across the input
device. A current-steering cascode pair moves three quarters of the signal
current into a dump node in low gain. The drain tank drives a
quasi-floating-gate (QFG) class-AB voltage follower. The follower's own
output impedance lies under 50 ohm, and a 9 ohm series rppd brings the
output to 50 ohm, so the follower runs at a higher loop gain for linearity.
A bias mirror takes the 200 uA reference from IBIAS. The supply comes
in through a bond wire and a damped cap_cmim decap, and a second RC section
feeds the RF load. EN low shorts IBIAS to VSS and turns the analog macro
off, to 0.02 uA at the sign-off corners and about 0.6 uA with fast devices
at 85 C, and EN high wakes it within 160 ns (section 9.1).
beilna_ctrl synchronises GAIN_HI and EN to the baseband clock and drives
the steering pair's gate driver and the power-down switch. A Verilog-A
model of the macro, fitted at each corner, holds to the transistors from
1.5 to 3 GHz, over supply ripple and drive, and in the off state
(section 8), and lef/beilna_macro.lef is the macro's abstract for a chip's
floorplan. Section 12 describes beilna_diff, a fully differential variant
built as a schematic.

The block diagram is shown below.

::

                        VDD (bond wire)
                          |
                   supply: Rs, damped decap, Rf, C_f
                          |  VDD_rf                      VDD_chip
                          |                                 |
    RFIN --Cin--Lg--+-- M1 (Cex, Ls) --+-- M2a --- drain tank (Ld, Cd, Rdamp)
                    |                  |              |
               bias mirror             +-- M2b --- dump (R_dump, C_dump)
                    ^                        ^        |
                  IBIAS --Msw-- VSS      gain_drv   Cc1
                          ^                  ^        |
    GAIN_HI, EN --> beilna_ctrl (VDDD, CLK, RST_N)   QFG follower --Rout--Cout--> RFOUT

Every MOS device is sg13_lv, every resistor rppd or rhigh and every capacitor
cap_cmim. Lg, Ls and Ld are lumped inductors with a Q of 10 at 2.14 GHz. The
rest of the macro, beilna_macro, is drawn and extracted: the core (cascode,
steering pair, bias mirror, follower and the power-down switch), the supply network, gain_drv, the
DC blocks Cin and Cout, the 9 ohm output resistor Rout, and the tank's Cd
and Rdamp. Every figure of this
datasheet is taken in the package of section 2.1.

2. Ports
========

The ports of beilna_top, the macro with its gain and enable logic, are
listed below. beilna, the analog macro alone, has the first eight, and its
GAIN_HI and EN act directly.

.. list-table::
   :header-rows: 1
   :widths: 12 10 26 40

   * - port
     - direction
     - level
     - function
   * - RFIN
     - input
     - 0 V DC, 50 ohm
     - RF input, AC-coupled on chip
   * - RFOUT
     - output
     - 0 V DC, 50 ohm
     - RF output, AC-coupled on chip
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - analog supply and ground
   * - LS_RTN
     - ground
     - 0 V
     - Ls's return, on a ground pad of its own
   * - IBIAS
     - input
     - current into the pin
     - 200 uA bias reference
   * - GAIN_HI
     - input
     - CMOS, asynchronous
     - 1 selects high gain, 0 low gain
   * - EN
     - input
     - CMOS, asynchronous
     - 1 turns the analog macro on, 0 off (section 9.1)
   * - VDDD, VSSD
     - supply
     - 1.14 to 1.26 V
     - digital supply and ground of beilna_ctrl
   * - CLK
     - input
     - CMOS, VDDD levels
     - 61.44 MHz baseband clock
   * - RST_N
     - input
     - CMOS, VDDD levels
     - reset, active low, forces low gain and the macro off

GAIN_HI and EN drive gates alone, so the chip must keep its wires to those
pins short or give them an antenna diode.

2.1 Package
-----------

Every pad reaches the board through a bond wire of 1 nH and 0.5 ohm, and a
1 pF die attach ties the die's VSS to the board. RFIN's 50 ohm source is on
the board, and RFOUT's 50 ohm load is on the die's VSS, because the output
feeds an on-chip mixer, so RFOUT has no wire. The pads are listed below in
their order along the pad ring.

.. list-table::
   :header-rows: 1

   * - pad
     - note
   * - RST_N, CLK, VDDD, VSSD
     - beilna_top only
   * - VSS
     - die's ground
   * - VDD
     - analog supply, between two VSS pads
   * - VSS
     - die's ground
   * - EN, GAIN_HI, IBIAS
     - static pins, no RF current
   * - VSS
     - die's ground
   * - RFIN
     - RF input
   * - VSS
     - die's ground, between RFIN and LS_RTN
   * - LS_RTN
     - Ls's own return, part of Ls, so the lumped Ls is 0.5 nH
   * - VSS, VSS
     - die's ground

The input match holds the RFIN wire inside Lg and the LS_RTN wire inside Ls,
so coupling between the two detunes it, and a VSS pad is placed between
them. With a coupling of 0.3 between neighbouring wires, RFIN beside LS_RTN
takes S11 from -15.20 to -10.48 dB at ss_hot. VDD sits between two VSS
pads, whose opposite currents lower the supply loop's inductance, and the
static pins keep the input pads away from the ground wires that carry most
of the decap's return current.

The die's VSS has six wires, the fewest that keep the supply rejection at
18 dB or more at every corner: five leave 17.76 dB at ss_cold (``make
sensitivity`` at commit e74986c, extracted macro). A VDD wire 20 percent shorter with VSS
wires 20 percent longer costs about 3 dB of supply rejection, and a common
0.25 nH ground or a single ground wire loses the supply row
(doc/notes/15-package-ground.rst).

3. Operating conditions
=======================

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - condition
     - least
     - typical
     - greatest
   * - supply VDD and VDDD
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - IBIAS
     -
     - 200 uA
     -
   * - CLK
     -
     - 61.44 MHz
     -
   * - source and load
     -
     - 50 ohm
     -

Sign-off runs at the four corners below. Slow devices meet the low supply and
fast devices the high one, with the passives' worst and best cases.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.14 V
     - -20 C
     - wcs
   * - ss_hot
     - slow
     - 1.14 V
     - 85 C
     - wcs
   * - ff_cold
     - fast
     - 1.26 V
     - -20 C
     - bcs

4. Electrical characteristics
=============================

The table below holds every row of the sign-off at each corner. It was typed
by ``doc/make_results.py`` from the values of the run named at its head. The
column "taken on" says what each figure was simulated on: "extracted" means
the Magic extraction (capacitance only) of the drawn macro, beilna_macro, in
the package of section 2.1, with the three inductors from their netlist and,
in the transient rows, beilna_ctrl on the kit's standard-cell subcircuits.
follower_step and core_area are taken on the extracted core alone. "model"
is the Verilog-A model fitted at that corner, against the extracted macro
of the same run, "RTL, Icarus" the logic simulation and "routed, OpenROAD"
the stock flow's routed block. The
mismatch rows give the least and greatest of 30 fixed-seed samples and their
sigma. signoff prints the macro's rows as "met on the schematic" because the
inductors stay lumped and schematic, since the kit has no inductor model.
The macro and core in each of them are the extracted ones.

.. include:: results.rst

IIP3 is a stretch row and gates nothing. It is taken at -40 dBm available
per tone, where the IM3 slope to -35 dBm is 3.05 (row iip3_slope, held
between 2.9 and 3.1). At -30 dBm per tone, the level of two strong blockers,
the two-tone figure is -8.73 dBm (row iip3_large). Fifth-order terms add to
the third-order products above about -35 dBm per tone, so the figure falls
with level from there (doc/notes/07-iip3-stretch.rst). Power is taken on VDD
alone (section 9).

5. Gain control
===============

beilna_ctrl samples GAIN_HI through two flops on CLK and then registers it,
so a change of GAIN_HI reaches gain_drv on the third rising edge after it is
first sampled. EN passes through its own two flops and register in the same
way, to beilna's EN. RST_N clears a two-flop reset synchroniser
asynchronously, and the synchroniser clears the gain and enable flops, so
reset forces low gain and turns the analog macro off at once, and releases
on the second edge after RST_N rises. The timing is listed below, with
T = 16.28 ns.

.. list-table::
   :header-rows: 1

   * - event
     - response
   * - GAIN_HI changes
     - GAIN_Q follows after 2 T to 3 T, then the M2b gate filter settles in about 25 ns
   * - EN changes
     - EN_Q follows after 2 T to 3 T, then the macro wakes within 160 ns (section 9.1)
   * - RST_N falls
     - GAIN_Q and EN_Q low within 1 ns, no clock needed
   * - RST_N rises
     - gain and enable flops sample from the third edge, GAIN_Q and EN_Q can rise on the fifth

In a deck of the routed netlist alone on the kit's standard-cell subcircuits,
run once in ngspice at tt while designing and not kept in the project, GAIN_Q
followed a GAIN_HI change 48.3 ns later. In a second such deck, with the
tran bench's clock and reset, EN_Q rose 78.8 ns after RST_N was released.
The logic's figures come from
``signoff run signoff/beilna.toml`` (benches logic_sim and logic_flow) and
are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - taken on
   * - failed checks, random cycles with resets in mid-run
     - 0 of 80590
     - RTL, Icarus
   * - outputs unknown after reset
     - 0 of 104 checks
     - RTL, Icarus
   * - outputs not low in reset
     - 0
     - RTL, Icarus
   * - routing and antenna violations
     - 0
     - routed, OpenROAD
   * - worst setup slack, slow and fast, 5 % derate
     - 1.56 ns (slow)
     - routed, OpenROAD
   * - worst hold slack, slow and fast, 5 % derate
     - 0.144 ns (fast)
     - routed, OpenROAD
   * - cells, area
     - 22, 561 um2
     - routed, OpenROAD

The setup slack is that of the 2 ns bound placed on the asynchronous inputs
and on GAIN_Q and EN_Q, which feed the analog macro without a clock. The paths between flops
have about 15 ns of slack.

6. Mismatch
===========

The gain step and the high-gain S21 are run under 30 fixed-seed mismatch
samples (signoff's default seeds 1 to 30) at each sign-off corner on the
extracted macro (rows gain_step_mismatch and s21_mismatch in section 4). In
the run of section 4 every sample lies in both rows, and every S21 sample
lies at least 1.18 dB inside its row, the least margin being at ss_hot. The
spread of S21 at each corner in that run is listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - least
     - greatest
     - sigma
   * - tt
     - 13.70 dB
     - 14.91 dB
     - 0.313 dB
   * - ss_cold
     - 13.45 dB
     - 14.73 dB
     - 0.330 dB
   * - ss_hot
     - 12.18 dB
     - 13.28 dB
     - 0.289 dB
   * - ff_cold
     - 13.86 dB
     - 15.08 dB
     - 0.312 dB

These figures hold for those seeds alone. The split of the variance by
instance, and the changes it led to, are in doc/notes/08-mismatch-split.rst,
and the spread before and after the core's repairs in
doc/notes/18-core-repairs.rst.

7. Crossings
============

Each block's shortest benches were run once at five crossings of the ranges,
outside CI, with the benches of ``make crossings``: ff at 85 C and 1.14 V
with wcs passives, ss at -20 C and 1.14 V with bcs passives, ff at -20 C and
1.26 V with wcs passives, sf at 85 C and 1.14 V, and fs at -20 C and 1.26 V.
In the last run, on the extracted macro of commit 8c3ed0b in its package,
every row that was measured held, the transient bench with beilna_ctrl and
the wakeup bench included. The model bench stopped at ff_hot_low on
ngspice's singular-matrix warning at the first operating point of the
extracted macro, which gmin stepping resolves (the sparam, step and noise
benches print the same warning there and go on), so the model rows were not
measured at that crossing (doc/notes/09-crossings.rst). The least margins
are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - least margin
     - crossing
   * - S21, high gain, 30 samples
     - 11 to 18 dB
     - 12.77 dB
     - sf_hot
   * - gain step, 30 samples
     - 9 to 15 dB
     - 11.46 dB
     - ss_cold_bcs
   * - NF, high gain
     - at most 4.5 dB
     - 3.26 dB
     - ff_hot_low
   * - worst S11, both modes
     - at most -8 dB
     - -16.3 dB
     - ss_cold_bcs
   * - worst S22, both modes
     - at most -10 dB
     - -14.7 dB
     - fs_cold
   * - supply rejection
     - at least 15 dB
     - 18.3 dB
     - ff_cold_wcs
   * - transient gain step, with beilna_ctrl
     - 9 to 15 dB
     - 11.64 dB
     - ss_cold_bcs
   * - VDD current with EN low
     - at most 1 uA
     - 0.60 uA
     - ff_hot_low
   * - wake-up
     - at most 1000 ns
     - 151 ns
     - ff_cold_wcs
   * - model S21 at 2.14 GHz, both modes
     - at most 1 dB
     - 0.35 dB
     - ss_cold_bcs

8. Behavioural model
====================

model/beilna.va is a Verilog-A model of beilna, compiled by OpenVAF, built
from the circuit's own parts: the PCSNIM input as a series R, L and C to
LS_RTN, a transconductance from the voltage across that C into a parallel
RLC drain tank, the follower as a tanh of the tank voltage behind its
resistance and Cout, the VDD pin as Rs with the damped decap, a fitted path
from the on-chip supply to the follower, and a supply current for each mode
that rises with drive. GAIN_HI selects the mode's parameters, and EN low
removes the gain and draws the off current that the transistors draw with
EN low at the same corner (11.2 nA at tt), with IBIAS tied to VSS through
the switch's resistance. model/beilna_model.spice gives it beilna's pins
in the same order, with EN as the 8th. doc/notes/30-model-structure.rst gives its
equations and fit.

The model bench (``signoff sim signoff/beilna.toml model``) fits the model
at each corner from block runs on the extracted macro in its package: an
.sp from 1 to 4 GHz in each mode, the supply source's .ac to the output and
the VDD pin's current from 10 MHz to 10 GHz, and a 2.14 GHz tone from the
board's 50 ohm stepped from -40 dBm up past compression. It then runs the
same decks on the model and prints the rows of the model against the
transistors of that run, listed below from the run of section 4, where
they were met at every corner (doc/results.rst gives each corner).

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - row, in each mode
     - limit
     - worst of the four corners
   * - S21 at 2.14 GHz, model less transistors (model_s21, model_s21_lg)
     - at most 1 dB
     - 0.34 dB, low gain, ff_cold
   * - S21 over 2.11-2.17 GHz, largest difference (model_band, model_band_lg)
     - at most 1 dB
     - 0.40 dB, low gain, ff_cold
   * - S21 over 1.5-3 GHz, TX band included, largest difference (model_wide_s21, model_wide_s21_lg)
     - at most 1 dB
     - 0.50 dB, low gain, ff_cold
   * - S11 over 2.11-2.17 GHz, largest complex difference (model_s11, model_s11_lg)
     - at most 0.1
     - 0.030, high gain, tt
   * - S22 over 2.11-2.17 GHz, largest complex difference (model_s22, model_s22_lg)
     - at most 0.1
     - 0.039, high gain, ss_hot
   * - supply source to output, 10 MHz-10 GHz, largest difference (model_supply, model_supply_lg)
     - at most 3 dB
     - 0.51 dB, low gain, ff_cold
   * - input P1dB, available power, difference (model_p1db, model_p1db_lg)
     - at most 1 dB
     - 0.19 dB, low gain, ss_hot
   * - supply current at rest, difference (model_idd, model_idd_lg)
     - at most 5 %
     - 0.08 %, low gain, ss_hot
   * - supply current at the level nearest 1 dB of compression, difference (model_idd_drive, model_idd_drive_lg)
     - at most 5 %
     - 1.51 %, low gain, ff_cold

The parameters fitted at tt in that run are listed below.

.. list-table::
   :header-rows: 1

   * - parameter
     - high gain
     - low gain
   * - input: r_in, l_in, c_in
     - 25.0 ohm, 2.30 nH, 1.186 pF
     - 28.7 ohm, 2.03 nH, 1.194 pF
   * - gm
     - 23.77 mS
     - 6.82 mS
   * - tank: r_t, c_t (l_t 5 nH), centre
     - 292 ohm, 1.036 pF, 2.211 GHz
     - 266 ohm, 1.023 pF, 2.225 GHz
   * - v_lim
     - 450 mV
     - 421 mV
   * - output: r_out, c_out, tau_f
     - 38.3 ohm, 8.63 pF, 2.53 ps
     - 38.4 ohm, 8.89 pF, 2.57 ps
   * - idd
     - 5.856 mA
     - 6.151 mA
   * - k_drive, k_swing
     - 0.00 mA/V2, 8.44 mA/V2
     - 11.02 mA/V2, 20.01 mA/V2

The VDD pin's network is shared by the modes. At tt it is r_s = 3.06 ohm,
c_hf = 24.0 pF, r_d = 138 ohm with c_bulk = 36.7 pF, and r_f = 2.40 ohm
with c_f = 72.9 pF, with g_dd = 2.92 mS. These values reproduce the pin's
impedance within 0.17 dB from 10 MHz to 10 GHz, but they are not the drawn
elements, which the transistors' own capacitance and the dump section join
at the pin. The off state draws i_off = 11.2 nA and ties IBIAS to VSS
through r_switch = 62.7 ohm.

The plots below come from the model bench at tt of the clean clone of
commit ff18e02, whose figures equal those of the run of section 4, and show the
model (dashed) against the extracted macro in its package (solid), drawn
by model/sweep.py from that run folder, the two steps of ``make
model-sweeps``. S21 and S11 are taken at the die's pads.

.. image:: plots/model_sparam.png
   :width: 480

The supply source's tone reaches the output through the die's ground
bounce and vdd_rf, which peak near the tank's centre in high gain and
cancel near 2 GHz in low gain.

.. image:: plots/model_supply.png
   :width: 480

Under drive the model's tanh compresses more softly than the transistors,
and its supply current follows them at the level nearest 1 dB of
compression and at the top level, where it was fitted.

.. image:: plots/model_drive.png
   :width: 480

9. Power
========

The analog supply draws 5.86 mA at tt (7.03 mW from 1.2 V, the startup
bench on the extracted macro in the run of section 4), of which the class-AB
follower takes 25.8 %. Rs and Rf drop 38 mV together at ss_cold (``make
margins`` on the schematic), and are sized to drop under 50 mV at 7.5 mA.
The power row is held at tt alone. beilna_ctrl's VDDD current was not
simulated.

9.1 Power-down
--------------

EN low turns the whole analog macro off. An inverter on vdd_chip then
drives Msw, an NMOS of two 5 um fingers from IBIAS to VSS, and two small
clamps that hold vcasc and ib1 at VSS. M1 loses its gate bias through Rg,
M4 stops feeding the PMOS mirror, and the follower and the cascode
reference lose their currents with it. The transceiver's 200 uA reference
may keep running: it then returns to VSS through Msw, which holds IBIAS
near 15 mV, and it is not part of the VDD current below. No switch sits in
a stack or on an RF node. In beilna_top, EN passes through beilna_ctrl and
is low while RST_N is low (section 5).

The off current and the wake-up are taken by the wakeup bench on the
extracted macro in its package, with IBIAS driven and no RF tone, from an
operating point with EN low. The wake-up runs from EN crossing half the
supply at beilna's pin until the supply current stays within 2 percent and
node a within 5 mV of their final values. The figures below come from the
wakeup bench in the run of section 4 (doc/notes/27-power-down.rst).

.. list-table::
   :header-rows: 1

   * - corner
     - VDD current, EN low
     - V(IBIAS), EN low
     - Msw on-resistance
     - wake-up
   * - tt
     - 0.011 uA
     - 12.5 mV
     - 62.7 ohm
     - 117.1 ns
   * - ss_cold
     - 0.0002 uA
     - 13.3 mV
     - 66.3 ohm
     - 158.4 ns
   * - ss_hot
     - 0.022 uA
     - 15.9 mV
     - 79.5 ohm
     - 136.9 ns
   * - ff_cold
     - 0.0098 uA
     - 10.9 mV
     - 54.6 ohm
     - 94.8 ns

The own rows off_current (at most 1 uA) and wakeup (at most 1000 ns) hold
these at every corner. At the hot crossings outside the sign-off corners
the off current is set by subthreshold leakage, and reaches 0.61 uA at ff,
85 C and 1.14 V on the schematic. The wake-up is set by Rg charging Cin,
Cex and M1's gate (doc/notes/28-slow-wake-up.rst). With EN high every row
of section 4 holds, and the planted fault that leaves Msw out of the drawn
core is caught by the off-current row (section 11).

10. Layout
==========

beilna_macro measures 477.2 by 350.05 um (167,044 um2) without its three
inductors, against the 180,000 um2 that the macro row allows. With each
inductor as a keep-out, sized from the kit's inductor2 PCell at 10 um width
and 2.1 um spacing for its value plus 25 um, the macro and its inductors
take 636,734 um2 (``make plots``, doc/plots/plot_macro.py). The picture below
shows the floorplan: the decap array of two rows of six plates to the south,
the core above its C_hf column, gain_drv at the west end of the channel
between them, Cin and the input pins on the west edge, the 9 ohm output
resistor, Cout and RFOUT on the east, and Cd, Rdamp and the tank's pins on
the north.

.. image:: plots/macro_layout.png
   :width: 560

The core measures 92.6 by 91.6 um (8,482 um2). layout/core.py places the
kit's PCells one at a time, the RF path runs west to east, the follower sits
in its own substrate ring, and the PMOS mirror lies in two rows in one NWell
under both rings. The core and the macro are clean under the kit's KLayout
DRC deck and its antenna rules, and match their schematics in signoff's LVS
and in the kit's KLayout LVS deck. The matched pairs and their arrangement
are listed in the README.

.. image:: plots/core_layout.png
   :width: 480

The macro holds 83,524 um2 of MIM (layout/footprint.py on the drawn GDS,
row macro_mim_area), 47.8 percent of the kit's recommended total for a whole
chip (MIM.gR, 174,800 um2), against a budget of half. The twelve decap
plates take 66,603 um2 of it.

Density is left to the chip's fill, and the kit's minimum-density rules are
waived for the macro alone: the chip's fill must bring every layer into its
range, counting the macro's own shapes. signoff's DRC runs no density rules
on the macro (density is not set on its cell). The kit's density rules, run
on the macro alone with ``run_drc.py --density_only`` on the GDS of commit
ff18e02, give the figures below. The minimum densities fail, as they must on
a macro without fill. Metal5, which holds the bottom plates of every MIM, stays
under the kit's 60 percent maximum, and the chip must count its 55.5 percent
in its own density windows.

.. list-table::
   :header-rows: 1

   * - layer
     - density over the macro
     - kit's range
   * - Activ
     - 0.98 %
     - 35 to 55 %
   * - GatPoly
     - 0.51 %
     - at least 15 %
   * - Metal1 to Metal4
     - 0.68 to 1.81 %
     - 35 to 60 %
   * - Metal5
     - 55.54 %
     - 35 to 60 %
   * - TopMetal1
     - 54.81 %
     - 25 to 70 %
   * - TopMetal2
     - 0 %
     - 25 to 70 %

lef/beilna_macro.lef is the macro's abstract for a chip's floorplan. It is
written by layout/lef.py from the drawn GDS: CLASS BLOCK, a size of 477.2 by
350.05 um, each pin as a rectangle on the metal that carries its label, and
every other piece of metal as an obstruction on its own layer. signoff's
lef check holds it true of the layout, and its rebuilt check holds the
committed file equal to the one written from the GDS of the same run.

The S-parameters at tt on the extracted macro are shown below (``make plots``).

.. image:: plots/sparam_tt.png
   :width: 560

11. Verification status
=======================

``signoff run`` on signoff/beilna.toml, signoff/beilna_core.toml and
signoff/beilna_macro.toml runs in CI. In the run of section 4 (``.ci/run``
on a clean clone of commit de0beab, 923 s) all three ended in SIGNOFF PASS: 60 of 60
items of beilna, DRC, LVS, extraction and core_step of beilna_core, and DRC,
LVS, extraction, the LEF abstract, the rebuilt LEF and
macro_supply_rejection of beilna_macro. The differential variant of section
12 has a configuration of its own, signoff/beilna_diff.toml. A clean clone
of commit 16e5337, which adds it, took 1047 s against the 25 minutes that
CI is budgeted with the variant, and ended in SIGNOFF PASS in all four
configurations, with six planted faults caught and every row of beilna at
the same figure as in the run of section 4. signoff/pending lists
beilna_diff's drawn core, which is not drawn yet. An earlier clean clone,
of commit ff18e02, took 2091 s, over the 20 minutes that CI is budgeted,
with the same figures, because the damping-resistor fault
reran the model bench at every corner on the faulty macro (1029 s) and the
longest benches started late. With that fault aimed at the s21 row, a
clean clone of commit 6f61cda took 1236 s, still 36 s over, and the -30 dBm
IIP3 bench, the last that signoff starts, then moved to a 2 ps step. Five faults are planted in
copies of the project, and each was caught, as listed below.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - driver_skips_restoring_inverter
     - the drawn M2b gate driver takes the input inverter's output
     - gain_step
   * - follower_ring_without_ties
     - the follower's ring is drawn with well ties
     - latchup_tie_distance
   * - damping_resistor_not_rescaled
     - the drawn Rdamp widened to 2 um but kept 0.8 um long
     - s21 (6.15 dB at tt, checked alone on a patched copy)
   * - reset_release_not_synchronised
     - RST_N clears the gain flops directly
     - logic_bench
   * - ibias_switch_left_out
     - the drawn core has no IBIAS switch, so M1 keeps its current with EN low
     - off_current
   * - diff_cex_not_resized
     - beilna_diff's N half keeps beilna's 26 um Cex
     - amplitude_imbalance of signoff/beilna_diff.toml (1.45 to 1.83 dB at
       tt, checked alone on a patched copy)

12. Differential variant
========================

beilna_diff is the fully differential variant of beilna for a receiver with
a balanced mixer. It takes 100 ohm differential in and gives 100 ohm
differential out into two 50 ohm loads on the die's VSS, in the same band,
supply and package, with the same gain step, EN and IBIAS. It is a
schematic (netlists/beilna_diff.spice) with wire loads estimated from
beilna's extracted macro, and its core is not drawn yet. beilna_ctrl is not
part of it, so GAIN_HI and EN act directly.

Two mirrored halves of the input stage and the steering pair drive two
drain tanks and two followers. Each half runs near five sixths of beilna's
input-device current (M1 95 um), with Cex 21 um and Lg 4.6 nH so that the
input's real part stays near 50 ohm as g_m falls. Ls_p and Ls_n (1.5 nH
each) hold all of the differential degeneration, and the LS_RTN pad wire
carries the common-mode current alone. Ld is two 5 nH halves on VDD_rf with
Cd and Rdamp across each. The steering pair is drawn at 0.26 um, because
its split alone sets a half's low gain. beilna's bias_mirror, power_down,
supply and gain_drv are placed once, unchanged, and both followers'
reference stacks share one ib1, so the reference's mismatch moves both
halves alike (doc/notes/37-diff-mismatch-split.rst and
38-differential-variant.rst).

The block diagram is shown below.

::

    RFIN_P --Cin--Lg--+-- M1p (Cex) --+-- M2ap -- tank P --Cc1-- follower P --Rout--Cout--> RFOUT_P
                      |               +-- M2bp --> dump          ^
                 Rg --+             Ls_p                         |
           bias_mirror                +-- LS_RTN (common mode)   ib1, vcasc
                 Rg --+             Ls_n                         |
                      |               +-- M2bn --> dump          v
    RFIN_N --Cin--Lg--+-- M1n (Cex) --+-- M2an -- tank N --Cc1-- follower N --Rout--Cout--> RFOUT_N

12.1 Ports
----------

The ports of beilna_diff are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - RFIN_P, RFIN_N
     - in
     - 0 V DC, 100 ohm differential
     - RF input pair, AC-coupled on chip
   * - RFOUT_P, RFOUT_N
     - out
     - 0 V DC, 100 ohm differential
     - RF output pair, AC-coupled on chip
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - analog supply and ground
   * - LS_RTN
     - ground
     - 0 V
     - common return of Ls_p and Ls_n, on a ground pad of its own
   * - IBIAS
     - in
     - current into the pin
     - 200 uA reference
   * - GAIN_HI
     - in
     - CMOS, static
     - 1 selects high gain, 0 low gain
   * - EN
     - in
     - CMOS, static
     - 1 turns the variant on, 0 turns it off

Every pad reaches the board through the 1 nH, 0.5 ohm bond wire of section
2.1, with beilna's six VSS wires and one wire each for VDD, LS_RTN, RFIN_P,
RFIN_N, IBIAS, GAIN_HI and EN (benches/diff/surroundings.spice).

12.2 Results
------------

The rows are the project's own, in signoff/beilna_diff.toml, at beilna's
four corners. The balance rows and the supply tone at the differential
output read 30 fixed-seed mismatch samples at each corner, because
identical halves give no conversion, no imbalance and no differential
tone. Scd21 is floored 100 dB below Sdd21 and the imbalance is printed as a
magnitude. The noise figure is read from .noise against a 100 ohm
differential source, with the noise of both source resistors referred to
4 k T0 (100 ohm). The table below gives every row at every corner, from
``signoff run signoff/beilna_diff.toml`` in ``.ci/run`` on a clean clone of
commit 16e5337, on the schematic in its package (SIGNOFF PASS, the planted
fault caught). For a
mismatch row each cell gives the least and greatest sample and the spread.

.. include:: results_diff.rst

The least margins are Sdd21 13.00 dB at ss_hot (12.43 dB on the samples),
NF 3.59 dB at ss_hot, a low-gain Sdd11 of -13.6 dB at ff_cold, an amplitude
imbalance of 0.26 dB and a phase imbalance of 0.73 degrees, 36.1 dB of mode
conversion, and 11.28 mW at tt. On 100 samples of other seeds
(``--samples 100 --seed 3``) the worst amplitude imbalance was 0.40 dB and
the worst phase imbalance 1.04 degrees at tt and ss_cold. At the five
crossings of section 7 (``make diff-crossings``, commit 2ba2f11) every row
held but power, which is set at tt and reads 12.50 mW at ff at -20 C and
1.26 V and 12.16 mW at fs at -20 C and 1.26 V. At ss_cold every stack keeps
more than 0.1 V over V_dsat with beilna's supply network (``make
diff-margins``).
