beilna tran: -40 dBm tone with the gain change passing through beilna_ctrl
* ---------------------------------------------------------------------------
* tran.spice  Transient gain in both modes across a gain change
* ---------------------------------------------------------------------------
* The EMF is 6.325 mV, so 3.162 mV reaches a matched input (-40 dBm in 50
* ohm). Gain is 2 Vout/Vemf, as S21, from the peak-to-peak in each window.
*
* RST_N is held low through the operating point and released at 5 ns. The
* logic takes up to three clock periods (49 ns) and the M2b gate filter
* about 25 ns, so each window opens more than 3 T + 30 ns after its event:
* the low-gain window after the reset release, the high-gain window after
* GAIN_HI rises at 95 ns.

.param gain_hi=0 gain_flip=95n en=1 en_rise=1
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
Vreset   reset_src 0       dc 0 pwl(0 0 5n 0 5.1n {vddd})
Rreset   reset_src reset_board 100
Xwire_rst    reset_board RST_N bond_wire

.control
tran 5p 185n 0 5p
meas tran emf_pp pp v(emf) from=175n to=185n
let output = v(RFOUT) - v(VSS)
meas tran lg_pp pp output from=84n to=94n
meas tran hg_pp pp output from=175n to=185n
let gain_hg_db = db(hg_pp/emf_pp*2)
let gain_lg_db = db(lg_pp/emf_pp*2)
let step_db = gain_hg_db - gain_lg_db
print gain_hg_db gain_lg_db step_db
.endc

.end
