Model error at the fitted frequency
===================================

Seen
  The first model bench runs printed s21_error_hg_db and s21_error_lg_db of
  1e-6 to 4e-5 dB at tt, ss_hot and ff_cold
  (``signoff sim signoff/beilna.toml model --corner CORNER``). The model's
  S21 over 2.11 to 2.17 GHz, compared in the bench's log, differed from the
  transistors' by 0.10 to 0.38 dB.

Cause
  The model is unilateral, and its gain a is solved from S11, S21 and S22 at
  2.14 GHz, so the model's S21 at that frequency equals the transistors' up
  to the neglected S12 (near -80 dB). The locked rows therefore show that
  the chain of fit, card, compiled model and fixture works, but say little
  about how well the model stands for the circuit.

Fix
  The bench also prints band_error_hg_db and band_error_lg_db, the largest
  difference over seven points from 2.11 to 2.17 GHz, and two own rows
  (model_band, model_band_lg) hold them to 1 dB at every corner. The
  model's S21 is almost flat across the band (14.45 dB at both edges at
  tt), while the transistors' follows the drain tank and falls by 0.13 dB
  at 2.11 GHz, which is where the error is largest at tt.

Limits of the fit
  The tanh limit comes from one -20 dBm tone, which compresses the high
  gain by 0.81 dB at tt but the low gain by only 0.06 dB. The low-gain
  v_lim, and the low-gain P1dB of the compression sweep, are therefore an
  extrapolation of a small compression. The model's V(IBIAS) sits 2 mV
  below the macro's at tt, because r_bias is taken as V(IBIAS) over the
  200 uA reference and the bench's 1 Mohm in parallel is left out. The
  supply current matches.
