Model output impedance at ss_hot
================================

Seen
  The first model bench run at ss_hot on the extracted macro stopped before
  any row was printed: "the reactance falls with frequency, so no series
  capacitance fits it". The model's output was then a series R, L and C,
  fitted to the transistors' S22 from 2.0 to 2.3 GHz. At ss_hot the output
  impedance reads 38.3 + j2.0 ohm at 2.0 GHz, 45.3 + j2.6 ohm at 2.14 GHz
  and 48.2 - j2.4 ohm at 2.3 GHz in high gain, so its reactance peaks inside
  that span and its resistance rises by 10 ohm. At tt the same fit held,
  with S22 within 0.03 of the transistors in the band, but over 1.5 to
  3 GHz its best L was negative.

Cause
  The follower's output impedance follows the drain tank. A source follower
  whose gate sees an impedance Z_g has an output impedance near
  1/gm + j w (Cgs/gm) Z_g, and Z_g is the tank through Cc1. Below the tank's
  centre the term lowers the resistance, above it raises it, and at the
  centre it adds reactance, which is the shape seen at every corner, where
  only the tank's centre moves.

Fix
  The model's output is r_out with Cout in series, and the output current
  also draws tau_f d(I_out)/dt from the tank node, which adds
  j w tau_f Z_tank to the output impedance. r_out, Cout and tau_f come from
  one linear least-squares solve over 1.5 to 3 GHz with the fitted tank.
  tau_f comes out at 2.4 to 2.9 ps and Cout at 8.0 to 10.2 pF, near the
  drawn 10 pF, at the four corners. S22 then lies within 0.038 of the
  transistors over the band at every corner (rows model_s22 and
  model_s22_lg, at most 0.1).
  The term sits behind the tanh and does not reach the input, so the model
  stays unilateral.
