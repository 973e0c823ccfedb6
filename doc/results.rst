..  Written by doc/datasheet.py from the sign-off reports, do not edit.

.. |row_s11| replace:: met: -11.5354 dB (at most -10) at ff_cold; 5 values from -13.069 to -11.535 (``signoff run signoff/balun.toml``)
.. |row_phase_balance| replace:: met: 2.44902 deg (at most 8) at ff_hot; 5 values from 0.5454 to 2.449 (``signoff run signoff/balun.toml``)
.. |row_phase_balance_mismatch| replace:: met: 1.1437 deg (at most 8) at tt sample 4; 30 values from 0.22789 to 1.1437 (``signoff run signoff/balun.toml``)
.. |row_amplitude_balance| replace:: met: 0.657218 dB (at most 1.5) at ss_hot; 5 values from 0.10484 to 0.65722 (``signoff run signoff/balun.toml``)
.. |row_gain| replace:: met: 14.7973 dB (at least 8) at ff_hot; 5 values from 14.797 to 17.55 (``signoff run signoff/balun.toml``)
.. |row_noise_figure| replace:: missed, pending: 7.34261 dB (at most 7) at ss_hot; 5 values from 5.101 to 7.3426, 2 outside (``signoff run signoff/balun.toml``)
.. |row_p1db| replace:: met: -13.6025 dBm (at least -16) at ff_hot vdd=1.62; 5 values from -13.602 to -10.418 (``signoff run signoff/balun.toml``)
.. |row_power| replace:: met: 17.1917 mW (at most 20) at tt (``signoff run signoff/balun.toml``)
.. |row_function_tt| replace:: met: 16.6938 dB (at least 8) at tt (``signoff run signoff/balun.toml``)
.. |row_function| replace:: met: 1.61029 deg (at most 8) at ss_cold; 5 values from 0.15928 to 1.6103 (``signoff run signoff/balun.toml``)
.. |row_startup| replace:: met: 2.53483 us (at most 10) at ss_cold temp=-40; 10 values from 1.335 to 2.5348 (``signoff run signoff/balun.toml``)
.. |row_model_agreement| replace:: met: 0.0535074 deg (at most 2) at ss_cold; 5 values from 0.0062605 to 0.053507 (``signoff run signoff/balun.toml``)
.. |row_power_down_current| replace:: met: 4.71039 uA (at most 10) at ff_hot; 5 values from 0.00013562 to 4.7104 (``signoff run signoff/balun.toml``)
.. |row_tail_current_min| replace:: met: 0.819922 mA (at least 0.5) at ss_cold; 5 values from 0.81992 to 1.922 (``signoff run signoff/balun.toml``)
.. |row_tail_current_max| replace:: met: 1.92198 mA (at most 2) at ff_hot; 5 values from 0.81992 to 1.922 (``signoff run signoff/balun.toml``)
.. |row_mixer_current| replace:: met: 125.085 uA (at least 100) at ss_hot; 5 values from 125.08 to 167.56 (``signoff run signoff/balun.toml``)
.. |row_mixer_polarity| replace:: met: 0.930189 (at least 0.5) at ss_hot; 5 values from 0.93019 to 0.98716 (``signoff run signoff/balun.toml``)
.. |row_amplitude_balance_mismatch| replace:: met: 0.515647 dB (at most 1.5) at tt sample 15; 30 values from 0.21179 to 0.51565 (``signoff run signoff/balun.toml``)
.. |row_gain_mismatch| replace:: met: 16.3138 dB (at least 8) at tt sample 10; 30 values from 16.314 to 16.846 (``signoff run signoff/balun.toml``)
.. |row_power_down_tail| replace:: met: 0.000383247 uA (at most 1) at ss_hot; 5 values from 0.00023056 to 0.00038325 (``signoff run signoff/balun.toml``)
.. |row_source_temperature| replace:: met: 290 K (at least 289, at most 291) at tt; 5 values from 290 to 290 (``signoff run signoff/balun.toml``)
.. |row_mixer_p1db| replace:: met: -15.2897 dBm (at least -16) at ss_cold vdd=1.62; 5 values from -15.29 to -12.566 (``signoff run signoff/balun.toml``)
.. |row_phase_balance_stretch| replace:: met: 2.44902 deg (at most 5) at ff_hot; 5 values from 0.5454 to 2.449 (``signoff run signoff/balun.toml``)
.. |row_noise_figure_stretch| replace:: missed: 7.34261 dB (at most 5.5) at ss_hot; 5 values from 5.101 to 7.3426, 4 outside (``signoff run signoff/balun.toml``)
.. |fault_missing_cc| replace:: caught by spec:phase_balance: 10.7771 deg (at most 8) at ff_hot; 5 values from 8.5946 to 10.777, 5 outside (``signoff run signoff/balun.toml``)
.. |fault_rs_at_rl| replace:: caught by spec:amplitude_balance: 3.48416 dB (at most 1.5) at ff_cold; 5 values from 3.3283 to 3.4842, 5 outside (``signoff run signoff/balun.toml``)
.. |row_core_phase_balance| replace:: met: 2.47077 deg (at most 5) at ff_hot; 5 values from 0.54755 to 2.4708 (``signoff run signoff/balun_core.toml``)
.. |fault_cc_on_outd| replace:: caught by lvs:balun_core: in the layout, port OUTD also has 1 cap_mim_m3_1 top plate; in the layout, port OUTS lacks 1 cap_mim_m3_1 top plate (``signoff run signoff/balun_core.toml``)
