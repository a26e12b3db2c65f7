# beilna

beilna is a single-ended receive LNA hard macro for the 2.11 to 2.17 GHz band on IHP SG13G2. A
power-constrained simultaneous noise and input match (PCSNIM) cascode, inductively degenerated and
with its capacitor across the input device, drives a quasi-floating-gate (QFG) class-AB voltage
follower into 50 ohm. The follower is the technique the IP is built around. A static pin, GAIN_HI,
steers three quarters of the cascode current into a dump node for a gain step near 12 dB while the
input match stays put. The supply enters through a bond wire, a series rppd and a damped cap_cmim
decap, and a second RC section feeds the RF load. Every device is sg13_lv MOS, rppd, rhigh or
cap_cmim. Lg, Ls and Ld are lumped inductors with a Q of 10, outside the core.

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
       bias_mirror   Ls -- VSS           IBIAS --> bias_mirror;  GAIN_HI --> gain_drv
```

## 1. Results

The table below holds the worst figure over the four corners (tt, ss_cold, ss_hot, ff_cold) of
each row of the specification. Every figure comes from the schematic netlists, since the core is
not drawn yet, and was made by `signoff run signoff/beilna.toml` in CI on a clean clone
(SIGNOFF OPEN, every binding row met). The mismatch row covers 30 fixed-seed samples at each
corner.

| row | limit | worst | corner | tt |
|---|---|---|---|---|
| S21 at 2.14 GHz, high gain | 11 to 18 dB | 13.2 dB | ss_hot | 14.8 dB |
| gain step | 9 to 15 dB | 11.8 dB | ss_cold | 12.2 dB |
| gain step under mismatch, 30 samples | 9 to 15 dB | 11.5 dB (range 11.5 to 12.6 dB) | every corner | |
| NF at 2.14 GHz, high gain | at most 4.5 dB | 3.43 dB | ss_hot | 2.51 dB |
| worst S11 in band, high and low gain | at most -8 dB | -14.4 dB | ff_cold | -19.2 dB |
| worst S22 in band, high and low gain | at most -10 dB | -12.2 dB | ff_cold | -15.2 dB |
| supply rejection at 2.14 GHz | at least 15 dB | 41.9 dB | ff_cold | 44.5 dB |
| decap peaking | at most 1 dB | 0 dB | all | 0 dB |
| least K, 0.1 to 10 GHz, both modes | above 1 | 249 | ff_cold | 286 |
| power | at most 12 mW | | | 6.46 mW |
| IIP3 (stretch) | at least -10 dBm | | | -9.67 dBm |
| follower's share of the current (reported) | | | | 22.3 % |
| transient gain, -40 dBm tone | 11 to 18 dB | 13.1 dB | ss_hot | 14.8 dB |
| transient gain step | 9 to 15 dB | 11.7 dB | ss_cold | 12.2 dB |
| start-up settling | at most 1000 ns | 455 ns | ss_cold | 317 ns |
| idle output, peak to peak | at most 1 mV | 4.6 nV | ss_cold | 0.07 nV |
| follower step overshoot | at most 25 % | 1.45 % | ff_cold | 1.23 % |
| noise-figure arithmetic on a 6 dB pad (own row) | at most 0.02 dB | 1.4e-6 dB | ss_hot | |

The rows of the Verilog-A model, beilna_ctrl and its flow, and the core's area wait for parts
that are not built yet. They are listed in signoff/pending, which CI prints. The S-parameters at
tt are plotted in doc/plots/sparam_tt.png.

## 2. Use

The first command runs the whole sign-off, and the second passes the tests. Each does all the
set-up it needs on a fresh machine (Debian's python3-venv, then a virtual environment in build/
with the packages of requirements.txt from PyPI).

```
make signoff
make test
```

`.ci/run` installs what it uses, then calls `make test` and `make signoff`. It took 65 s of wall
time on this machine (8 cores), with the Debian packages already in place. While designing, `make bench BENCH=sparam CORNER=ss_hot` runs
one bench at one corner, and `make margins` prints every stack's headroom at ss_cold.

The project needs the sign-off command `signoff`, with ngspice 45 and the IHP SG13G2 kit under
$PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## 3. Ports

The macro's ports are listed below.

| port | direction | level | function |
|---|---|---|---|
| RFIN | in | 0 V DC, 50 ohm | RF input, AC-coupled on chip |
| RFOUT | out | 0 V DC, 50 ohm | RF output, AC-coupled on chip |
| VDD, VSS | supply | 1.14 to 1.26 V | analog supply and ground |
| IBIAS | in | current into the pin | 50 uA reference from the bench |
| GAIN_HI | in | CMOS, VDD levels | 1 selects high gain, 0 low gain |

## 4. Files

The blocks are hand-written SPICE subcircuits, one to a file, with the reason for each size
beside the device.

| file | contents |
|---|---|
| netlists/lna_stage.spice | M1 with Cex and the gate feed Rg, steering pair M2a and M2b |
| netlists/bias_mirror.spice | M3 diode on IBIAS, the NMOS-PMOS mirror for I_b1, the cascode-reference bias |
| netlists/qfg_follower.spice | Cc1, Mbuf2, Mbuf1 with its QFG gate (Rb1, Cbat), R_L, Mref1, Mref2, Rb2 |
| netlists/beilna_core.spice | the three blocks above with estimated wire loads, the cell to be drawn |
| netlists/supply.spice | Rs, the damped decap, Rf and C_f, R_dump and C_dump |
| netlists/inductor_q10.spice | lumped inductor with its series resistance for Q = 10 at 2.14 GHz |
| netlists/gain_drv.spice | three inverters on VDD_rf and the RC on the M2b gate |
| netlists/beilna.spice | the macro: core, input network, drain tank, supply, gain_drv, Cout |
| benches/*.spice | plain ngspice testbenches around benches/fixture.spice |
| beilna_meas/ | measurement code of the sparam and iip3 benches (Python, numpy, scipy, scikit-rf) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design notes and plots |
