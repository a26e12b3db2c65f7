Enable pin through beilna_ctrl
==============================

1. Design
---------

EN (1 on) reaches the analog macro through beilna_ctrl in the same way as
GAIN_HI. It is sampled by two flops on CLK and registered in EN_Q, and the
synchronised reset clears all of them, so in reset the macro is off and in
low gain. The ports of beilna_ctrl are listed below.

======== ========= ==============================================
port     direction function
======== ========= ==============================================
CLK      in        61.44 MHz baseband clock
RST_N    in        reset, asserted at once, released on CLK
GAIN_HI  in        gain pin, asynchronous
EN       in        enable pin, asynchronous
GAIN_Q   out       to gain_drv, low in reset
EN_Q     out       to beilna's EN, low in reset
VDDD     supply    digital supply
VSSD     supply    digital ground
======== ========= ==============================================

netlists/beilna_top.spice has the port order ``RFIN RFOUT VDD VSS LS_RTN
IBIAS GAIN_HI EN VDDD VSSD CLK RST_N``. beilna has no EN pin on this
branch, so en_q is left open and joins beilna's EN once the power-down
switch is merged. The tran bench drives EN high from the start through
100 ohm and its own bond wire, and its windows are unchanged.

2. Wake-up from reset
---------------------

EN_Q rises on the fifth rising edge of CLK after RST_N is released: two
edges for the reset synchroniser, two for the EN flops and one for the
output register. That is 4 to 5 periods after the release (65.1 to
81.4 ns at 61.44 MHz) plus the clock-to-output delay, depending on the
phase of the release. In a deck of the routed netlist alone at tt, with the
tran bench's clock and reset and run once in ngspice without being kept,
EN_Q crossed half of VDDD at 83.83 ns, 78.8 ns after RST_N at 5.05 ns. A
change of EN while running reaches EN_Q two to three periods later (33 to
49 ns), as a change of GAIN_HI does.

3. Runs
-------

The logic rows were taken with ``signoff sim signoff/beilna.toml
logic_sim`` and ``signoff sim signoff/beilna.toml logic_flow`` after
``make ctrl`` had rewritten netlists/beilna_ctrl.spice. The results are
listed below.

=========================================== ========================
figure                                      result
=========================================== ========================
failed checks of the Icarus bench (RTL)     0 of 80590, 294 resets
unknown outputs, reset test (RTL)           0 of 104 checks
outputs not low in reset, reset test (RTL)  0
routing and antenna violations (routed)     0
worst setup slack, 5 % derate (routed)      1.561 ns (slow)
worst hold slack, 5 % derate (routed)       0.144 ns (fast)
=========================================== ========================

The setup slack is the 2 ns bound on the asynchronous inputs and on the
outputs, which now include EN and EN_Q. The hold repair placed five delay
cells, and the routed block has 22 instances. The locked logic_reset row
counts unknown outputs only, so an own row, logic_reset_state, holds the
count of outputs that are not low while RST_N is low at 0.

The bench's reference model carries a three-stage chain for each pin and
checks both outputs after each edge, before the next and after each reset
assertion. Five altered copies of the RTL, run in a scratch folder and not
kept (EN_Q reset to 1, EN_Q taken from the first stage, the EN flops or
EN_Q left out of the reset, EN sampling GAIN_HI), each failed the bench.
The planted fault tests/faults/reset_release_not_synchronised.patch was
typed out again against the new RTL, and in a copy of the project the
bench reports 1170 failures with it.

``signoff sim signoff/beilna.toml tran --corner tt`` on the extracted macro
with the new top gave 14.49 dB of gain and a 12.09 dB step, the same as
before. The other corners of the tran bench were not run.
