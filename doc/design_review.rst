Design review
=============

The plan was reviewed before design work, and each fault found (DR-1 to DR-10) was fixed in the plan. A second reading of the plan added SR-1, and the first sign-off run added R-1. The table gives, for each case, the fix, the test or run that covers it, what that run showed, and what is still open. Figures come from the schematic netlists. "Run ae8c7ed" is the signoff run of commit ae8c7ed (``signoff run signoff/pegarx.toml``, all corners and eight mismatch samples), and its per-corner figures are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 20 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result and what is open
   * - DR-1
     - The trim range covers less than the process spread of gain at 27 C, so the code pins at 0 or 15 and the residual stays large.
     - high
     - The LNA runs at 0.25 and 0.34 mA/Nx, where gain follows current, and its mirror references expand the DAC current. The DAC runs from 0.7 to 1.26 of nominal in 16 steps.
     - conversion bench at four corners, run ae8c7ed; LNA block bench for the step size
     - Codes 7 (tt), 15 (slow_cold, slow_hot) and 0 (fast_cold). Untrimmed gain 16.33, 12.49, 11.92 and 18.35 dB, trimmed 16.06, 13.73, 13.11 and 15.57 dB, spread 6.43 dB before and 2.95 dB after trim. The largest LNA step is 0.50 dB a code at tt. Open: the npn13G2 corner alone moves the LNA by -3.1 and +3.2 dB at 27 C, and the slow process cannot reach 16 dB at any current. Row trim_in_range is pending (design notes, Trim).
   * - DR-2
     - slow_cold and slow_hot share one code, and three HBT stages lose about 2.7 dB from -20 to 85 C.
     - high
     - The mixer has an rsil input shunt, rhigh degeneration and rsil loads, so the mixer and buffer gain rises 4.0 dB (ss) from -20 to 85 C at fixed currents. No self-biased current source.
     - conversion bench at slow_cold and slow_hot, run ae8c7ed; buffer block bench at -20 and 85 C
     - Both corners trim to code 15. Gain 13.73 dB at slow_cold and 13.11 dB at slow_hot, a drift of 0.62 dB against the 1.6 dB budget. The buffer alone drifts +0.28 dB. Nothing open.
   * - DR-3
     - Judged at the worst of 16 codes, LNA S21 at slow_hot falls to about 13 dB.
     - high
     - S21, S11 and noise figure are judged at the trimmed code and mu at every code.
     - lna bench at four corners, run ae8c7ed
     - S21 at the trimmed code is 16.57 dB at slow_hot and 20.64 to 21.99 dB elsewhere. mu over all codes is at least 1.251 (fast_cold). Nothing open.
   * - DR-4
     - mu can never exceed 1/\|S22\|, and a DC-blocked output is nearly open at 1 GHz.
     - high
     - rf_out sees 50 Ω of rsil through the port-side shunt coil below 10 GHz and near 110 GHz, bypassed in band by a trap.
     - lna bench at four corners, run ae8c7ed
     - \|S22\| over all codes is at most 0.146, 0.153 and 0.776 at 1, 10 and 110 GHz. mu at least 1.251. Nothing open.
   * - DR-5
     - A cascode base set by a current times rsil puts the upper device over 1.6 V at fast_cold and 1.89 V.
     - high
     - vcas and vlo are VBE multipliers fed by single wide pMOS sources.
     - conversion bench at vdd = 1.89 at four corners, run ae8c7ed; ``make op-table`` at fast_cold and slow_cold, commit ae8c7ed
     - Largest VCE in the transient 1.465, 1.455, 1.485 and 1.528 V (tt, slow_cold, slow_hot, fast_cold). At the operating point every VCE lies from 0.458 to 1.452 V, and the least bias-output VDS is 0.258 V (ib_lo, slow_cold), where 0.25 V was planned (table below). Nothing open.
   * - DR-6
     - ngspice puts the 50 Ω source at the corner's temperature, so the noise figure reads low when hot.
     - high
     - The noise figure is referred to a 290 K source in the measurement.
     - pytest ``test_pad_at_85c_refers_to_290k``; lna bench at slow_hot, run ae8c7ed
     - The matched 3 dB pad at 85 C gives 3.493 dB. LNA noise figure 5.44 dB at slow_hot. Nothing open.
   * - DR-7
     - A model that multiplies 50 Ω gains misses the LNA-to-mixer mismatch by up to 0.9 dB.
     - medium
     - The model uses the complex LNA S22 and mixer input reflection.
     - model bench and its pytest, not built yet
     - Comes with the model. Row model_agreement is pending.
   * - DR-8
     - Extraction gives capacitance only, so inductance in the cascode base bypass or ground return is not seen by the mu row.
     - medium
     - The cascode base is bypassed at the device. The core's ground, supply and feed connections reach the coils through line models, and the lna bench prints mu with the line inductance doubled.
     - lna bench, run ae8c7ed; layout not drawn yet
     - mu with doubled lines is at least 1.263. The LNA block bench shows stage-1 mu falling to 1.02 with 5 pH in series with the cascode bypass at fast_cold and code 15, so the bypass must abut the device. Comes with the layout.
   * - DR-9
     - The supply-rejection transient may near the bench time-out.
     - medium
     - Its step comes from a recorded comparison, and it gets its own minutes (45).
     - ``make psrr-step`` and the psrr bench at tt, commit 0202e46; run ae8c7ed
     - 0.8 ps gave 74.8 dB in 1075 s of CPU time, 0.4 ps gave 73.2 dB in 791 s, both with about 270,000 points, so the bench uses 0.4 ps. One conversion transient takes 49 to 61 s, and a conversion point (trim and two transients) about 4 minutes. One psrr transient takes 933 to 1211 s. The whole run took 42 minutes and 255 CPU minutes on 8 cores, over the 25-minute aim.
   * - DR-10
     - A 3 mA second stage and a 6 mA buffer tail put input P1dB near -24 dBm.
     - low
     - The second stage runs at 5.5 mA and the buffer tail at 10 mA.
     - LNA and buffer block benches at tt and fast_cold; model bench not built yet
     - Stage 2 runs at 5.48 mA and the tail at 10.6 mA. The buffer alone reaches 1 dB compression at -2.3 dBm out (tt) and -3.1 dBm (fast_cold), and the mixer and buffer at -3.2 dBm (tt). Input P1dB comes with the model.
   * - SR-1
     - mu at the outer ports can pass while the LNA oscillates between its stages, because mu proves stability only without unstable internal poles.
     - high
     - lna.sp holds lna_split, cut at the interstage DC block, and the lna bench requires each biased stage's own mu to exceed 1 from 1 to 110 GHz at every code (row lna_stage_mu).
     - lna bench at four corners, run ae8c7ed
     - Least stage mu 1.100 (fast_cold) to 1.172 (slow_hot). Nothing open.
   * - R-1
     - With fixed-seed mismatch, supply ripple reaches the IF differentially. At tt sample 1 the rejection is 23.1 dB at 10 MHz, and the operating point shows 0.24 V of differential offset at the IF output.
     - high
     - None yet. The path is not isolated.
     - psrr bench at eight samples, run ae8c7ed
     - 23.1 to 41.3 dB over the samples, against 75 to 81 dB without mismatch. Row supply_rejection_mismatch is pending.

Operating points for DR-5
-------------------------

``make op-table`` at commit ae8c7ed, at the trimmed code (0 at fast_cold, 15 at slow_cold), LO and RF at rest. fast_cold runs at 1.89 V and slow_cold at 1.71 V.

.. list-table::
   :header-rows: 1

   * - Device or bias output
     - Quantity
     - fast_cold (V)
     - slow_cold (V)
   * - xbuf.xq5
     - VCE
     - 0.823
     - 0.809
   * - xbuf.xq6
     - VCE
     - 0.823
     - 0.809
   * - xlna.xsplit.xcore.xq1a
     - VCE
     - 0.546
     - 0.515
   * - xlna.xsplit.xcore.xq1b
     - VCE
     - 0.546
     - 0.515
   * - xlna.xsplit.xcore.xq2
     - VCE
     - 1.305
     - 1.091
   * - xlna.xsplit.xcore.xq3a
     - VCE
     - 0.537
     - 0.502
   * - xlna.xsplit.xcore.xq3b
     - VCE
     - 0.537
     - 0.502
   * - xlna.xsplit.xcore.xq4
     - VCE
     - 1.325
     - 1.138
   * - xlna.xsplit.xcore.xqr1
     - VCE
     - 0.833
     - 0.867
   * - xlna.xsplit.xcore.xqr2
     - VCE
     - 0.841
     - 0.881
   * - xlna.xsplit.xcore.xqv
     - VCE
     - 1.403
     - 1.419
   * - xmix.xq1
     - VCE
     - 0.495
     - 0.458
   * - xmix.xq2
     - VCE
     - 1.006
     - 0.807
   * - xmix.xq3
     - VCE
     - 1.006
     - 0.807
   * - xmix.xqlo
     - VCE
     - 1.451
     - 1.452
   * - xmix.xqref
     - VCE
     - 0.860
     - 0.883
   * - ib_lna1
     - VDS
     - 1.048
     - 0.822
   * - ib_lna2
     - VDS
     - 1.039
     - 0.809
   * - ib_cas
     - VDS
     - 0.487
     - 0.291
   * - ib_mix
     - VDS
     - 0.927
     - 0.704
   * - ib_lo
     - VDS
     - 0.439
     - 0.258
   * - ib_buf
     - VDS
     - 1.036
     - 0.726
