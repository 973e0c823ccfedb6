Design review
=============

This table keeps each fault found in the plan of the balun, with the case that shows it, its severity, the fix and the row or run that covers it. Rows 1 to 8 come from the review of the plan before design work. Rows 9 to 11 are cases from a second reading of the plan, and rows 12 to 14 were found while the circuit was integrated, which changed the plan and so get the same treatment.

The result column gives today's figure and the run that made it. Unless it says otherwise, a run is ``signoff sim signoff/balun.toml BENCH --corner CORNER`` on the commit that last changed this file, and the whole sign-off run is summarised in the README.

.. list-table::
   :header-rows: 1
   :widths: 3 18 22 7 22 14 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result today
   * - 1
     - The noise budget left out the balun's RD, RS and channel noise, and the growth of every circuit term at 85 C against a 290 K source.
     - CG gain 5 and a 1 mA balun with 400 ohm loads give 7.2 to 7.7 dB at 85 C.
     - serious
     - Balun at 2 mA with RD = RS = 200 ohm, CG gain raised with RL = 300 ohm, CG W = 140 um at L = 0.18 um, sink degeneration 120 ohm, followers at 2 mA. The source resistor is held at 290 K.
     - Row noise_figure at every corner.
     - Missed: 7.21 dB at ss_hot, 6.85 dB at ff_hot, 6.15 dB at tt (``noise``). Pending, with the attempts in the note on the noise figure at 85 C.
   * - 2
     - Headroom and P1dB were budgeted at typical current, but constant-gm currents scale as 1/(mu Rb^2).
     - ff_hot on 1.62 V: the CG stack needs 1.68 to 1.78 V and the balun leaves saturation near -20 dBm.
     - serious
     - Bias units run at gm/Id near 17. IN is set by a replica current into a resistor, so its level follows I R. The interstage is AC coupled.
     - Row p1db at every corner on 1.62 V.
     - Met: -12.4 dBm at ss_hot, -11.6 dBm at ff_hot, -12.8 dBm at ss_cold (``p1db``).
   * - 3
     - The CG input resistance is (ro + RL)/(1 + (gm + gmb) ro), not 1/gm.
     - gm ro near 10 at L = 0.15 um puts Rin at 80 ohm and S11 at -9.1 dB at ss_hot.
     - serious
     - CG at L = 0.18 um with gm + gmb near 28 mS. L = 0.15 um was tried and raised Rin to 59 ohm at ff_hot through its low ro.
     - Row s11 at every corner.
     - Met: -10.9 dB at ss_hot, -10.3 dB at ff_cold, the worst (``sparam``).
   * - 4
     - Cc taken from the reference paper's 100 to 400 fF overcompensates, because the outputs see only Rreb and a follower gate.
     - 200 fF gives about +18 degrees at 2.4 GHz.
     - serious
     - Cc = 65 fF from a sweep at tt.
     - Rows phase_balance and amplitude_balance, and ``make sweeps``.
     - The sweep (``doc/runs/cc_sweep_tt.txt``) balances near 62 fF. 0 fF gives 9.6 degrees and 200 fF gives 16.6 degrees. Phase balance is met with 2.25 degrees at ss_cold (``ac``).
   * - 5
     - The model's K left out the body effect and used RL as the balun's load.
     - gmb near 0.2 gm moves the phase at 2 GHz by 2 to 5 degrees.
     - serious
     - K = -gm RD/(1 + (gm + gmb) RS), with the bulk as a port in the block runs.
     - Row model_agreement.
     - Not built yet: pending with the model.
   * - 6
     - One VBN line served the CG sink, the followers and the tail, and the follower's body effect pushed VBF past the rail.
     - The tail in triode at tt, and a stack of 1.7 V at ss_cold on 1.62 V.
     - moderate
     - Separate lines VBCS, VBN and VBT. Followers in deep n-well with the body tied to the source.
     - Rows tail_current_min and tail_current_max. Row 12 below.
     - Met: the tail carries 0.65 mA at ss_cold and 1.40 mA at ff_hot (``power``).
   * - 7
     - The CG current source sat at the edge of saturation.
     - ff_hot: 4 to 13 % less current and 3.7 to 6 mS across the input.
     - moderate
     - Degenerated sink with VDS near 0.3 V and VDSAT near 0.15 V at tt.
     - Rows s11 at ff_hot and p1db.
     - Met: -11.0 dB of S11 at ff_hot (``sparam``).
   * - 8
     - Low-value res_high_po resistors are dominated by their heads.
     - RD and RS at 1.41 um give 1.1 dB of amplitude mismatch at 3 sigma.
     - moderate
     - Widths of 2.85 um or more under 400 ohm, RD and RS at 5.73 um.
     - Row phase_balance_mismatch (30 samples).
     - Met: 0.95 degrees worst of 30 samples and 0.46 dB of amplitude error (``ac`` at tt).
   * - 9
     - Start-up was tested only with a 1 us supply ramp, which can start the bias by itself.
     - A 10 ms ramp at -40 C pushes 0.16 nA through the gate line and can leave the multiplier at zero current.
     - serious
     - The start-up senses the level of the core current. The startup bench runs a 1 us and a 10 ms ramp at both temperature ends, and the worse result is held to the row.
     - Row startup.
     - Met: 2.54 us at ss, the worst. After the 10 ms ramp every current has settled before the ramp ends (``startup``).
   * - 10
     - The start-up row passes when the bias settles at a wrong current, or at none.
     - A dead multiplier reads about 1 us, and a slow VBCS filter delays the CG current to 46 us unseen.
     - serious
     - The bench times the bias, CG, balun, follower and tail currents against their operating-point values at that corner, and fails when an operating-point value lies outside its stated range. The VBCS filter time constant is 0.36 us.
     - Row startup.
     - Met: the CG current through the filter is the slowest, 1.3 to 2.5 us (``startup``).
   * - 11
     - A mixer pair with no tail current meets every row.
     - VBT held at 0 V leaves MIXP and MIXN without signal, while gain, balance and noise end at the pair gates.
     - serious
     - Rows on the tail current, and on the differential signal current into MIXP and MIXN with its sign, in the transient.
     - Rows tail_current_min, tail_current_max, mixer_current and mixer_polarity.
     - Met: 221 uA at ss_hot, the lowest, against 100 uA. Polarity 0.94 or more (``tran``).
   * - 12
     - The follower, pair and tail stack does not fit under the supply.
     - ss_cold on 1.62 V: the stack needs VBF near 1.83 V, and the tail node falls to 0.08 V with 0.59 mA.
     - serious
     - A second ac_couple between the followers and the pair gates, and a new bias line VBM for the pair gates.
     - Rows tail_current_min and mixer_current.
     - Met, see rows 6 and 11.
   * - 13
     - With PD asserted the follower outputs float, and the LVT model bin of 5 um fingers gives a false off state.
     - The power bench stops about 1 us after PD with "Timestep too small".
     - moderate
     - A PD clamp on each follower output, and 10 um fingers on the follower and pair devices.
     - Rows power_down_current and power.
     - Met: 1.98 uA at ff_hot, the worst (``power``).
   * - 14
     - The kit's isolated p-well diode model stalls the transient.
     - The startup bench stops during the ramp when the follower well nears VDD.
     - moderate
     - The well junction is a named 80 fF estimate from OUT to VDD.
     - Row startup.
     - Met, see row 9.

Checked and found sound at the first review: the AC coupling corners act equally on both outputs, the mixer tail is kept off the VDD pin, and PD leaves no static path when every bias line is pulled to its off rail. The crossings outside the five corners (slow and cold, fast and hot at low supply, passives against transistors) have not been run yet.
