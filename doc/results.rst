..  Written by doc/datasheet.py from the sign-off reports, do not edit.

.. |row_s11| replace:: met: -11.0575 dB (at most -10) at ss_hot; 5 values from -12.03 to -11.057 (``signoff run signoff/balun.toml``)
.. |row_phase_balance| replace:: met: 2.2482 deg (at most 8) at ss_cold; 5 values from 0.23206 to 2.2482 (``signoff run signoff/balun.toml``)
.. |row_phase_balance_mismatch| replace:: met: 1.19936 deg (at most 8) at tt sample 11; 30 values from 0.35096 to 1.1994 (``signoff run signoff/balun.toml``)
.. |row_amplitude_balance| replace:: met: 0.848949 dB (at most 1.5) at ss_hot; 5 values from 0.22165 to 0.84895 (``signoff run signoff/balun.toml``)
.. |row_gain| replace:: met: 14.4831 dB (at least 8) at ff_hot; 5 values from 14.483 to 17.393 (``signoff run signoff/balun.toml``)
.. |row_noise_figure| replace:: missed, pending, out of reach (`doc/notes/noise-figure-1.md`, `doc/notes/noise-figure-2.md`, `doc/notes/noise-figure-3.md`): 7.43248 dB (at most 7) at ss_hot; 5 values from 5.1437 to 7.4325, 2 outside (``signoff run signoff/balun.toml``)
.. |row_p1db| replace:: met: -13.0949 dBm (at least -16) at ff_hot vdd=1.62; 5 values from -13.095 to -10.328 (``signoff run signoff/balun.toml``)
.. |row_power| replace:: met: 18.5718 mW (at most 20) at tt (``signoff run signoff/balun.toml``)
.. |row_function_tt| replace:: met: 16.6665 dB (at least 8) at tt (``signoff run signoff/balun.toml``)
.. |row_function| replace:: met: 1.77345 deg (at most 8) at ss_cold; 5 values from 0.11283 to 1.7734 (``signoff run signoff/balun.toml``)
.. |row_startup| replace:: met: 2.655 us (at most 10) at ss_cold temp=-40; 10 values from 1.415 to 2.655 (``signoff run signoff/balun.toml``)
.. |row_model_agreement| replace:: met: 0.0207041 deg (at most 2) at ff_hot; 5 values from 0.002972 to 0.020704 (``signoff run signoff/balun.toml``)
.. |row_power_down_current| replace:: met: 7.47645 uA (at most 10) at ff_hot; 5 values from 0.0015376 to 7.4764 (``signoff run signoff/balun.toml``)
.. |row_tail_current_min| replace:: met: 0.829176 mA (at least 0.5) at ss_cold; 5 values from 0.82918 to 1.9299 (``signoff run signoff/balun.toml``)
.. |row_tail_current_max| replace:: met: 1.9299 mA (at most 2) at ff_hot; 5 values from 0.82918 to 1.9299 (``signoff run signoff/balun.toml``)
.. |row_mixer_current| replace:: met: 119.107 uA (at least 100) at ff_hot; 5 values from 119.11 to 157.27 (``signoff run signoff/balun.toml``)
.. |row_mixer_polarity| replace:: met: 0.941474 (at least 0.5) at ss_hot; 5 values from 0.94147 to 0.99062 (``signoff run signoff/balun.toml``)
.. |row_amplitude_balance_mismatch| replace:: met: 0.665996 dB (at most 1.5) at tt sample 26; 30 values from 0.28771 to 0.666 (``signoff run signoff/balun.toml``)
.. |row_gain_mismatch| replace:: met: 16.3817 dB (at least 8) at tt sample 9; 30 values from 16.382 to 16.82 (``signoff run signoff/balun.toml``)
.. |row_power_down_tail| replace:: met: 5.33588e-05 uA (at most 1) at ff_hot; 5 values from 6.1328e-06 to 5.3359e-05 (``signoff run signoff/balun.toml``)
.. |row_source_temperature| replace:: met: 290 K (at least 289, at most 291) at tt; 5 values from 290 to 290 (``signoff run signoff/balun.toml``)
.. |row_mixer_p1db| replace:: met: -15.2983 dBm (at least -16) at ss_cold vdd=1.62; 5 values from -15.298 to -12.508 (``signoff run signoff/balun.toml``)
.. |row_wake| replace:: met: 2.63492 us (at most 10) at ss_cold temp=-40; 10 values from 1.579 to 2.6349 (``signoff run signoff/balun.toml``)
.. |row_s11_esd_margin| replace:: met: -11.0575 dB (at most -10.5) at ss_hot; 5 values from -12.03 to -11.057 (``signoff run signoff/balun.toml``)
.. |row_s11_mismatch| replace:: met: -10.7162 dB (at most -10.5) at ss_hot sample 5; 30 values from -11.324 to -10.716 (``signoff run signoff/balun.toml``)
.. |row_package_s11| replace:: met: -12.4166 dB (at most -10) at ff_cold; 5 values from -17.924 to -12.417 (``signoff run signoff/balun.toml``)
.. |row_package_phase_balance| replace:: met: 3.80181 deg (at most 8) at ss_cold; 5 values from 0.16846 to 3.8018 (``signoff run signoff/balun.toml``)
.. |row_package_amplitude_balance| replace:: met: 0.782787 dB (at most 1.5) at ss_hot; 5 values from 0.073772 to 0.78279 (``signoff run signoff/balun.toml``)
.. |row_supply_rejection| replace:: met: 26.5734 dB (at least 25) at ss_hot; 5 values from 26.573 to 27.579 (``signoff run signoff/balun.toml``)
.. |row_cg_gm_min| replace:: met: 23.3047 mS (at least 20) at ss_hot; 5 values from 23.305 to 37.175 (``signoff run signoff/balun.toml``)
.. |row_cg_gm_max| replace:: met: 37.1746 mS (at most 40) at ff_cold; 5 values from 23.305 to 37.175 (``signoff run signoff/balun.toml``)
.. |row_trimmed_phase_balance_test| replace:: met: 0.410921 deg (at most 1) at ss_cold; 5 values from 0.11042 to 0.41092 (``signoff run signoff/balun.toml``)
.. |row_trimmed_phase_balance_test_mismatch| replace:: met: 0.444239 deg (at most 1) at tt sample 26; 30 values from 0.10813 to 0.44424 (``signoff run signoff/balun.toml``)
.. |row_trimmed_phase_balance| replace:: met: 1.77799 deg (at most 2.5) at ff_hot; 5 values from 0.27267 to 1.778 (``signoff run signoff/balun.toml``)
.. |row_trimmed_phase_balance_mismatch| replace:: met: 0.444239 deg (at most 2.5) at tt sample 26; 30 values from 0.10813 to 0.44424 (``signoff run signoff/balun.toml``)
.. |row_trim_spare_codes| replace:: missed, pending: 1 codes (at least 2) at ss_cold; 5 values from 1 to 3, 2 outside (``signoff run signoff/balun.toml``)
.. |row_trim_model_code| replace:: met: 1 codes (at most 1) at ss_cold; 5 values from 0 to 1 (``signoff run signoff/balun.toml``)
.. |row_trim_monotonic| replace:: met: 0 steps (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_logic_failures| replace:: met: 0 mismatches (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_reset_unknown_outputs| replace:: met: 0 bits (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_reset_wrong_outputs| replace:: met: 0 bits (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_setup_slack_ns| replace:: met: 7.7697 ns (at least 0) at tt (``signoff run signoff/balun.toml``)
.. |row_hold_slack_ns| replace:: met: 0.1802 ns (at least 0) at tt (``signoff run signoff/balun.toml``)
.. |row_route_violations| replace:: met: 0 violations (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_trim_write| replace:: met: 0.0176495 deg (at most 0.5) at ss_hot; 5 values from 0.0033986 to 0.017649 (``signoff run signoff/balun.toml``)
.. |row_trim_write_step| replace:: met: 0.996606 (at least 0.5) at ss_hot; 5 values from 0.99661 to 1.0123 (``signoff run signoff/balun.toml``)
.. |row_phase_balance_stretch| replace:: met: 2.2482 deg (at most 5) at ss_cold; 5 values from 0.23206 to 2.2482 (``signoff run signoff/balun.toml``)
.. |row_noise_figure_stretch| replace:: missed: 7.43248 dB (at most 5.5) at ss_hot; 5 values from 5.1437 to 7.4325, 4 outside (``signoff run signoff/balun.toml``)
.. |fault_counter_wraps| replace:: caught by spec:logic_failures: 22013 mismatches (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |fault_rs_at_rl| replace:: caught by spec:amplitude_balance: 3.44777 dB (at most 1.5) at ff_cold; 5 values from 3.276 to 3.4478, 5 outside (``signoff run signoff/balun.toml``)
.. |fault_missing_cc| replace:: caught by spec:phase_balance: 8.91685 deg (at most 8) at ff_hot; 5 values from 6.8138 to 8.9169, 2 outside (``signoff run signoff/balun.toml``)
.. |row_core_phase_balance| replace:: met: 2.24774 deg (at most 5) at ss_cold; 5 values from 0.24641 to 2.2477 (``signoff run signoff/balun_core.toml``)
.. |fault_cc_on_outd| replace:: caught by lvs:balun_core: in the layout, port OUTD also has 5 cap_mim_m3_1 top plate; in the layout, port OUTS lacks 5 cap_mim_m3_1 top plate (``signoff run signoff/balun_core.toml``)
.. |row_pair_transconductance| replace:: met: 1.89236 mS (at least 1.8) at ss_hot; 5 values from 1.8924 to 2.672 (``signoff run signoff/mixer_pair.toml``)
.. |fault_pair_gate_swap| replace:: caught by lvs:mixer_pair: nfet_01v8_lvt: 4 in the layout, 2 in the schematic (parallel ones as one); in the layout, port MIXP also has 1 nfet_01v8_lvt source/drain; in the layout, port MIXN also has 1 nfet_01v8_lvt source/drain; in the layout, port VSS also has 2 nfet_01v8_lvt body; unmatched nets of the layout: g1@(-18.91,49.37) (1 cap_mim_m3_1 bottom plate, 1 cap_mim_m3_1 top plate, 2 nfet_01v8_lvt gate, 1 res_high_po end), net@(-3.135,48.855) (2 nfet_01v8_lvt source/drain, 1 res_high_po end), net@(-7.195,48.855) (2 nfet_01v8_lvt source/drain, 1 res_high_po end) and 1 more; unmatched nets of the schematic: g1 (1 cap_mim_m3_1 bottom plate, 1 cap_mim_m3_1 top plate, 1 nfet_01v8_lvt gate, 1 res_high_po end), g2 (1 cap_mim_m3_1 bottom plate, 1 cap_mim_m3_1 top plate, 1 nfet_01v8_lvt gate, 1 res_high_po end), sp (1 nfet_01v8_lvt source/drain, 1 res_high_po end) and 1 more (``signoff run signoff/mixer_pair.toml``)
.. |row_if_load| replace:: met: 917.749 ohm (at least 880, at most 960) at tt (``signoff run signoff/mixer_quad.toml``)
.. |fault_quad_drain_swap| replace:: caught by lvs:mixer_quad: nfet_01v8_lvt: 8 in the layout, 4 in the schematic (parallel ones as one); in the layout, port MIXP also has 2 nfet_01v8_lvt body, 2 nfet_01v8_lvt source/drain; in the layout, port MIXN also has 2 nfet_01v8_lvt body, 2 nfet_01v8_lvt source/drain; in the layout, port IFP also has 2 nfet_01v8_lvt source/drain; in the layout, port IFN also has 2 nfet_01v8_lvt source/drain; unmatched nets of the layout: gln@(11.5,5.5) (1 cap_mim_m3_1 top plate, 4 nfet_01v8_lvt gate, 1 res_high_po end), glp@(-11.5,5.5) (1 cap_mim_m3_1 top plate, 4 nfet_01v8_lvt gate, 1 res_high_po end); and more (``signoff run signoff/mixer_quad.toml``)
.. |row_conversion_gain| replace:: met: 14.3396 dB (at least 14) at ff_hot; 5 values from 14.34 to 18.559 (``signoff run signoff/receiver.toml``)
.. |row_if_p1db| replace:: met: -15.9551 dBm (at least -16) at ss_cold vdd=1.62; 5 values from -15.955 to -12.619 (``signoff run signoff/receiver.toml``)
.. |row_pair_margin_lo_crossing| replace:: met: 135.345 mV (at least 50) at ss_hot vdd=1.62; 5 values from 135.34 to 178.7 (``signoff run signoff/receiver.toml``)
.. |row_lo_leakage| replace:: met: -75.0169 dBm (at most -60) at tt sample 9; 30 values from -75.427 to -75.017 (``signoff run signoff/receiver.toml``)
.. |row_receiver_reset_code| replace:: met: 7 code (at least 7, at most 7) at tt; 5 values from 7 to 7 (``signoff run signoff/receiver.toml``)
.. |row_mixer_noise_figure_estimate| replace:: missed: 10.7386 dB (no limit) at tt; 5 values from 9.3183 to 13.286 (``signoff run signoff/receiver.toml``)
.. |package_vss_bounce| replace:: 0.150 V/V at ff_cold to 0.204 V/V at ss_hot over 5 corners (``signoff run signoff/balun.toml``, package bench)
.. |package_board_rejection_db| replace:: 15.8 dB at ss_hot to 18.4 dB at ff_cold over 5 corners (``signoff run signoff/balun.toml``, package bench)
