..  Written by doc/datasheet.py from the sign-off reports, do not edit.

.. |row_s11| replace:: met: -10.8482 dB (at most -10) at ss_hot; 5 values from -12.025 to -10.848 (``signoff run signoff/balun.toml``)
.. |row_phase_balance| replace:: met: 2.44931 deg (at most 8) at ff_hot; 5 values from 0.54523 to 2.4493 (``signoff run signoff/balun.toml``)
.. |row_phase_balance_mismatch| replace:: met: 1.10127 deg (at most 8) at tt sample 10; 30 values from 0.2391 to 1.1013 (``signoff run signoff/balun.toml``)
.. |row_amplitude_balance| replace:: met: 0.657202 dB (at most 1.5) at ss_hot; 5 values from 0.10483 to 0.6572 (``signoff run signoff/balun.toml``)
.. |row_gain| replace:: met: 14.8702 dB (at least 8) at ff_hot; 5 values from 14.87 to 17.238 (``signoff run signoff/balun.toml``)
.. |row_noise_figure| replace:: missed, pending, out of reach (`doc/notes/noise-figure-1.md`, `doc/notes/noise-figure-2.md`, `doc/notes/noise-figure-3.md`): 7.41235 dB (at most 7) at ss_hot; 5 values from 5.1993 to 7.4123, 2 outside (``signoff run signoff/balun.toml``)
.. |row_p1db| replace:: met: -13.2853 dBm (at least -16) at ss_hot vdd=1.62; 5 values from -13.285 to -10.299 (``signoff run signoff/balun.toml``)
.. |row_power| replace:: met: 17.4077 mW (at most 20) at tt (``signoff run signoff/balun.toml``)
.. |row_function_tt| replace:: met: 16.6434 dB (at least 8) at tt (``signoff run signoff/balun.toml``)
.. |row_function| replace:: met: 1.61009 deg (at most 8) at ss_cold; 5 values from 0.15933 to 1.6101 (``signoff run signoff/balun.toml``)
.. |row_startup| replace:: met: 2.695 us (at most 10) at ss_cold temp=-40; 10 values from 1.495 to 2.695 (``signoff run signoff/balun.toml``)
.. |row_model_agreement| replace:: met: 0.0534932 deg (at most 2) at ss_cold; 5 values from 0.0062224 to 0.053493 (``signoff run signoff/balun.toml``)
.. |row_power_down_current| replace:: met: 4.83939 uA (at most 10) at ff_hot; 5 values from 0.00019853 to 4.8394 (``signoff run signoff/balun.toml``)
.. |row_tail_current_min| replace:: met: 0.819922 mA (at least 0.5) at ss_cold; 5 values from 0.81992 to 1.922 (``signoff run signoff/balun.toml``)
.. |row_tail_current_max| replace:: met: 1.92198 mA (at most 2) at ff_hot; 5 values from 0.81992 to 1.922 (``signoff run signoff/balun.toml``)
.. |row_mixer_current| replace:: met: 123.748 uA (at least 100) at ss_hot; 5 values from 123.75 to 164.25 (``signoff run signoff/balun.toml``)
.. |row_mixer_polarity| replace:: met: 0.930643 (at least 0.5) at ss_hot; 5 values from 0.93064 to 0.98624 (``signoff run signoff/balun.toml``)
.. |row_amplitude_balance_mismatch| replace:: met: 0.555296 dB (at most 1.5) at tt sample 13; 30 values from 0.21362 to 0.5553 (``signoff run signoff/balun.toml``)
.. |row_gain_mismatch| replace:: met: 16.1991 dB (at least 8) at tt sample 10; 30 values from 16.199 to 16.794 (``signoff run signoff/balun.toml``)
.. |row_power_down_tail| replace:: met: 0.000383404 uA (at most 1) at ss_hot; 5 values from 0.00023045 to 0.0003834 (``signoff run signoff/balun.toml``)
.. |row_source_temperature| replace:: met: 290 K (at least 289, at most 291) at tt; 5 values from 290 to 290 (``signoff run signoff/balun.toml``)
.. |row_mixer_p1db| replace:: met: -15.1417 dBm (at least -16) at ss_cold vdd=1.62; 5 values from -15.142 to -12.459 (``signoff run signoff/balun.toml``)
.. |row_s11_esd_margin| replace:: met: -10.8482 dB (at most -10.5) at ss_hot; 5 values from -12.025 to -10.848 (``signoff run signoff/balun.toml``)
.. |row_package_s11| replace:: met: -12.7419 dB (at most -10) at ff_cold; 5 values from -17.862 to -12.742 (``signoff run signoff/balun.toml``)
.. |row_package_phase_balance| replace:: met: 3.83265 deg (at most 8) at ss_cold; 5 values from 0.93819 to 3.8327 (``signoff run signoff/balun.toml``)
.. |row_package_amplitude_balance| replace:: met: 0.551579 dB (at most 1.5) at ss_cold; 5 values from 0.040715 to 0.55158 (``signoff run signoff/balun.toml``)
.. |row_supply_rejection| replace:: met: 26.9015 dB (at least 25) at ff_hot; 5 values from 26.901 to 27.294 (``signoff run signoff/balun.toml``)
.. |row_cg_gm_min| replace:: met: 23.5396 mS (at least 20) at ss_hot; 5 values from 23.54 to 35.925 (``signoff run signoff/balun.toml``)
.. |row_cg_gm_max| replace:: met: 35.9247 mS (at most 40) at ff_cold; 5 values from 23.54 to 35.925 (``signoff run signoff/balun.toml``)
.. |row_phase_balance_stretch| replace:: met: 2.44931 deg (at most 5) at ff_hot; 5 values from 0.54523 to 2.4493 (``signoff run signoff/balun.toml``)
.. |row_noise_figure_stretch| replace:: missed: 7.41235 dB (at most 5.5) at ss_hot; 5 values from 5.1993 to 7.4123, 4 outside (``signoff run signoff/balun.toml``)
.. |fault_missing_cc| replace:: caught by spec:phase_balance: 10.7773 deg (at most 8) at ff_hot; 5 values from 8.5948 to 10.777, 5 outside (``signoff run signoff/balun.toml``)
.. |fault_rs_at_rl| replace:: caught by spec:amplitude_balance: 3.48411 dB (at most 1.5) at ff_cold; 5 values from 3.3283 to 3.4841, 5 outside (``signoff run signoff/balun.toml``)
.. |row_core_phase_balance| replace:: met: 2.47082 deg (at most 5) at ff_hot; 5 values from 0.54753 to 2.4708 (``signoff run signoff/balun_core.toml``)
.. |fault_cc_on_outd| replace:: caught by lvs:balun_core: in the layout, port OUTD also has 1 cap_mim_m3_1 top plate; in the layout, port OUTS lacks 1 cap_mim_m3_1 top plate (``signoff run signoff/balun_core.toml``)
