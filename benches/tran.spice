beilna tran: -40 dBm tone with the gain change passing through beilna_ctrl
* ---------------------------------------------------------------------------
* tran.spice  Transient gain in both modes across a gain change
* ---------------------------------------------------------------------------
* The EMF is 6.325 mV, so 3.162 mV reaches a matched input (-40 dBm in 50
* ohm). Gain is 2 Vout/Vemf, as S21, from the peak-to-peak in each window.
*
* RST_N is held low through the operating point, with the macro off, and
* released at 1 ns, before the first clock edge at 2 ns. The synchronised EN
* then reaches beilna on the fifth edge (67 ns), and the wakeup bench's
* slowest corner (ss_cold, 158 ns) has it awake by 226 ns, so the low-gain
* window opens at 250 ns. GAIN_HI rises at 220 ns, between the edges at 213.6
* and 229.9 ns, and the logic passes it on the third edge after that, at
* 262.4 ns, after the window closes. The M2b gate filter settles in about
* 25 ns, and the high-gain window opens 80 ns after GAIN_HI rose.
*
* The step is held to 7 ps, 67 points a period. Gear's damping then takes
* 0.04 dB off the gain at ss_cold, against 0.13 dB at 10 ps.

.param gain_hi=0 gain_flip=220n en=1 en_rise=1
.param emf=6.325m
.param period=16.276n
.include netlists/beilna_top.spice
.include benches/surroundings.spice

Xdut     RFIN_PAD RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN VDDD VSSD CLK RST_N beilna_top

Vsupply  vsupply  0        dc {vdd}
Vemf     emf      0        dc 0 sin(0 {emf} 2.14e9)
Rsource  emf      RFIN     50
Rload    RFOUT    VSS      50

* digital supply and ground through their own bond wires
Vdigital vdigital 0        dc {vddd}
Xwire_vddd   vdigital VDDD bond_wire
Xwire_vssd   0        VSSD bond_wire

* 61.44 MHz clock and reset, 100 ohm and 100 ps edges, each through a bond wire
Vclock   clock_src 0       dc 0 pulse(0 {vddd} 2n 100p 100p {period/2-100p} {period})
Rclock   clock_src clock_board 100
Xwire_clk    clock_board CLK bond_wire
Vreset   reset_src 0       dc 0 pwl(0 0 1n 0 1.1n {vddd})
Rreset   reset_src reset_board 100
Xwire_rst    reset_board RST_N bond_wire

.control
tran 7p 310n 0 7p
meas tran emf_pp pp v(emf) from=300n to=310n
let output = v(RFOUT) - v(VSS)
meas tran lg_pp pp output from=250n to=260n
meas tran hg_pp pp output from=300n to=310n
let gain_hg_db = db(hg_pp/emf_pp*2)
let gain_lg_db = db(lg_pp/emf_pp*2)
let step_db = gain_hg_db - gain_lg_db
print gain_hg_db gain_lg_db step_db
.endc

.end
