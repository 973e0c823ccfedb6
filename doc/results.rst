..  Written by doc/datasheet.py from the sign-off reports, do not edit.

.. |row_s11| replace:: met: -10.9927 dB (at most -10) at ss_hot; 5 values from -12.031 to -10.993 (``signoff run signoff/balun.toml``)
.. |row_phase_balance| replace:: met: 2.23849 deg (at most 8) at ss_cold; 5 values from 0.24053 to 2.2385 (``signoff run signoff/balun.toml``)
.. |row_phase_balance_mismatch| replace:: met: 1.10547 deg (at most 8) at tt sample 21; 30 values from 0.55906 to 1.1055 (``signoff run signoff/balun.toml``)
.. |row_amplitude_balance| replace:: met: 0.846345 dB (at most 1.5) at ss_hot; 5 values from 0.21976 to 0.84635 (``signoff run signoff/balun.toml``)
.. |row_gain| replace:: met: 14.7521 dB (at least 8) at ff_hot; 5 values from 14.752 to 17.376 (``signoff run signoff/balun.toml``)
.. |row_noise_figure| replace:: missed, pending, out of reach (`doc/notes/noise-figure-1.md`, `doc/notes/noise-figure-2.md`, `doc/notes/noise-figure-3.md`): 7.41879 dB (at most 7) at ss_hot; 5 values from 5.163 to 7.4188, 2 outside (``signoff run signoff/balun.toml``)
.. |row_p1db| replace:: met: -12.8563 dBm (at least -16) at ss_hot vdd=1.62; 5 values from -12.856 to -10.417 (``signoff run signoff/balun.toml``)
.. |row_power| replace:: met: 17.3863 mW (at most 20) at tt (``signoff run signoff/balun.toml``)
.. |row_function_tt| replace:: met: 16.6986 dB (at least 8) at tt (``signoff run signoff/balun.toml``)
.. |row_function| replace:: met: 1.76838 deg (at most 8) at ss_cold; 5 values from 0.10967 to 1.7684 (``signoff run signoff/balun.toml``)
.. |row_startup| replace:: met: 2.66414 us (at most 10) at ss_cold temp=-40; 10 values from 1.405 to 2.6641 (``signoff run signoff/balun.toml``)
.. |row_model_agreement| replace:: met: 0.0214954 deg (at most 2) at ff_hot; 5 values from 0.0051193 to 0.021495 (``signoff run signoff/balun.toml``)
.. |row_power_down_current| replace:: met: 4.84343 uA (at most 10) at ff_hot; 5 values from 0.0013016 to 4.8434 (``signoff run signoff/balun.toml``)
.. |row_tail_current_min| replace:: met: 0.819922 mA (at least 0.5) at ss_cold; 5 values from 0.81992 to 1.922 (``signoff run signoff/balun.toml``)
.. |row_tail_current_max| replace:: met: 1.92198 mA (at most 2) at ff_hot; 5 values from 0.81992 to 1.922 (``signoff run signoff/balun.toml``)
.. |row_mixer_current| replace:: met: 124.885 uA (at least 100) at ss_hot; 5 values from 124.89 to 165.46 (``signoff run signoff/balun.toml``)
.. |row_mixer_polarity| replace:: met: 0.929399 (at least 0.5) at ss_hot; 5 values from 0.9294 to 0.98713 (``signoff run signoff/balun.toml``)
.. |row_amplitude_balance_mismatch| replace:: met: 0.607515 dB (at most 1.5) at tt sample 7; 30 values from 0.31831 to 0.60752 (``signoff run signoff/balun.toml``)
.. |row_gain_mismatch| replace:: met: 16.29 dB (at least 8) at tt sample 26; 30 values from 16.29 to 16.834 (``signoff run signoff/balun.toml``)
.. |row_power_down_tail| replace:: met: 0.000383572 uA (at most 1) at ss_hot; 5 values from 0.00023055 to 0.00038357 (``signoff run signoff/balun.toml``)
.. |row_source_temperature| replace:: met: 290 K (at least 289, at most 291) at tt; 5 values from 290 to 290 (``signoff run signoff/balun.toml``)
.. |row_mixer_p1db| replace:: met: -15.2301 dBm (at least -16) at ss_cold vdd=1.62; 5 values from -15.23 to -12.511 (``signoff run signoff/balun.toml``)
.. |row_wake| replace:: met: 2.6628 us (at most 10) at ss_cold temp=-40; 10 values from 1.6039 to 2.6628 (``signoff run signoff/balun.toml``)
.. |row_s11_esd_margin| replace:: met: -10.9927 dB (at most -10.5) at ss_hot; 5 values from -12.031 to -10.993 (``signoff run signoff/balun.toml``)
.. |row_s11_mismatch| replace:: met: -10.6182 dB (at most -10.5) at ss_hot sample 25; 30 values from -11.32 to -10.618 (``signoff run signoff/balun.toml``)
.. |row_package_s11| replace:: met: -12.4416 dB (at most -10) at ff_cold; 5 values from -17.926 to -12.442 (``signoff run signoff/balun.toml``)
.. |row_package_phase_balance| replace:: met: 3.43132 deg (at most 8) at ss_cold; 5 values from 0.49599 to 3.4313 (``signoff run signoff/balun.toml``)
.. |row_package_amplitude_balance| replace:: met: 0.756032 dB (at most 1.5) at ss_hot; 5 values from 0.076382 to 0.75603 (``signoff run signoff/balun.toml``)
.. |row_supply_rejection| replace:: met: 26.6462 dB (at least 25) at ss_hot; 5 values from 26.646 to 27.467 (``signoff run signoff/balun.toml``)
.. |row_cg_gm_min| replace:: met: 23.4411 mS (at least 20) at ss_hot; 5 values from 23.441 to 36.747 (``signoff run signoff/balun.toml``)
.. |row_cg_gm_max| replace:: met: 36.7472 mS (at most 40) at ff_cold; 5 values from 23.441 to 36.747 (``signoff run signoff/balun.toml``)
.. |row_trimmed_phase_balance_test| replace:: met: 0.478536 deg (at most 1) at ss_cold; 5 values from 0.2586 to 0.47854 (``signoff run signoff/balun.toml``)
.. |row_trimmed_phase_balance_test_mismatch| replace:: met: 0.562715 deg (at most 1) at tt sample 7; 30 values from 0.24544 to 0.56271 (``signoff run signoff/balun.toml``)
.. |row_trimmed_phase_balance| replace:: met: 2.08965 deg (at most 2.5) at ff_hot; 5 values from 0.2586 to 2.0896 (``signoff run signoff/balun.toml``)
.. |row_trimmed_phase_balance_mismatch| replace:: met: 0.562715 deg (at most 2.5) at tt sample 7; 30 values from 0.24544 to 0.56271 (``signoff run signoff/balun.toml``)
.. |row_trim_spare_codes| replace:: missed, pending: 1 codes (at least 2) at ss_cold; 5 values from 1 to 3, 2 outside (``signoff run signoff/balun.toml``)
.. |row_trim_model_code| replace:: met: 0 codes (at most 1) at tt; 5 values from 0 to 0 (``signoff run signoff/balun.toml``)
.. |row_trim_monotonic| replace:: met: 0 steps (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_logic_failures| replace:: met: 0 mismatches (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_reset_unknown_outputs| replace:: met: 0 bits (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_reset_wrong_outputs| replace:: met: 0 bits (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_setup_slack_ns| replace:: met: 7.7697 ns (at least 0) at tt (``signoff run signoff/balun.toml``)
.. |row_hold_slack_ns| replace:: met: 0.1802 ns (at least 0) at tt (``signoff run signoff/balun.toml``)
.. |row_route_violations| replace:: met: 0 violations (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |row_trim_write| replace:: met: 0.0174624 deg (at most 0.5) at ss_hot; 5 values from 0.0034371 to 0.017462 (``signoff run signoff/balun.toml``)
.. |row_trim_write_step| replace:: met: 0.996631 (at least 0.5) at ss_hot; 5 values from 0.99663 to 1.0123 (``signoff run signoff/balun.toml``)
.. |row_phase_balance_stretch| replace:: met: 2.23849 deg (at most 5) at ss_cold; 5 values from 0.24053 to 2.2385 (``signoff run signoff/balun.toml``)
.. |row_noise_figure_stretch| replace:: missed: 7.41879 dB (at most 5.5) at ss_hot; 5 values from 5.163 to 7.4188, 4 outside (``signoff run signoff/balun.toml``)
.. |fault_counter_wraps| replace:: caught by spec:logic_failures: 22013 mismatches (at most 0) at tt (``signoff run signoff/balun.toml``)
.. |fault_missing_cc| replace:: caught by spec:phase_balance: 8.92009 deg (at most 8) at ff_hot; 5 values from 6.8182 to 8.9201, 2 outside (``signoff run signoff/balun.toml``)
.. |fault_rs_at_rl| replace:: caught by spec:amplitude_balance: 3.44892 dB (at most 1.5) at ff_cold; 5 values from 3.2765 to 3.4489, 5 outside (``signoff run signoff/balun.toml``)
.. |row_core_phase_balance| replace:: met: 2.2483 deg (at most 5) at ss_cold; 5 values from 0.24618 to 2.2483 (``signoff run signoff/balun_core.toml``)
.. |fault_cc_on_outd| replace:: caught by lvs:balun_core: in the layout, port OUTD also has 5 cap_mim_m3_1 top plate; in the layout, port OUTS lacks 5 cap_mim_m3_1 top plate (``signoff run signoff/balun_core.toml``)
.. |package_vss_bounce| replace:: 0.091 V/V at ff_cold to 0.110 V/V at ss_hot over 5 corners (``signoff run signoff/balun.toml``, package bench)
.. |package_board_rejection_db| replace:: 19.6 dB at ss_hot to 21.3 dB at ff_cold over 5 corners (``signoff run signoff/balun.toml``, package bench)
