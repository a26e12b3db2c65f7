* ---------------------------------------------------------------------------
* supply.spice  Series feed, damped decap and RF supply filter
* ---------------------------------------------------------------------------

.subckt supply vdd vdd_chip vdd_rf dump vss

* series feed
* 2.9 ohm damps the bond wire against the decap, and with Rf drops under
* 50 mV at ss_cold at 7.5 mA, the 9 mW that the follower may grow to
XRs      vdd      vdd_chip vss rppd w=69u l=0.5u

* damped decap, C_hf in parallel with R_d plus C_bulk
* In the package the die's ground bounce sets the supply rejection, so the
* decap is sized for damping alone: 12 plates for the whole supply hold the
* macro's MIM under half of the kit's recommended total for a chip (MIM.gR).
* 16.6 pF
XChf1    vdd_chip vss cap_cmim w=74.5u l=74.5u
XChf2    vdd_chip vss cap_cmim w=74.5u l=74.5u
* R_d near sqrt(L/C_hf) of the bond wire against C_hf
XRd      vdd_chip bulk     vss rppd w=25u l=0.5u
* 33 pF, twice C_hf, keeps the wire's resonance near 0.7 GHz, below the band
XCbulk1  bulk     vss cap_cmim w=74.5u l=74.5u
XCbulk2  bulk     vss cap_cmim w=74.5u l=74.5u
XCbulk3  bulk     vss cap_cmim w=74.5u l=74.5u
XCbulk4  bulk     vss cap_cmim w=74.5u l=74.5u

* RF supply filter
* 4 ohm and 41.5 pF, a corner near 1 GHz
XRf      vdd_chip vdd_rf   vss rppd w=50u l=0.5u
XCf1     vdd_rf   vss cap_cmim w=74.5u l=74.5u
XCf2     vdd_rf   vss cap_cmim w=74.5u l=74.5u
XCf3     vdd_rf   vss cap_cmim w=74.5u l=74.5u
XCf4     vdd_rf   vss cap_cmim w=74.5u l=74.5u
XCf5     vdd_rf   vss cap_cmim w=74.5u l=74.5u

* dump node feed
* 5 ohm drops about the same as Rf in low gain, so the two drains stay close
XRdump   vdd_chip dump     vss rppd w=40u l=0.5u
* 8.3 pF, 9 ohm at 2.14 GHz
XCdump   dump     vss cap_cmim w=74.5u l=74.5u

.ends supply
