..  Written by scripts/results_table.py from the sign-off reports, do not edit.

.. |row_core_phase_balance| replace:: met: 2.47104 deg (at most 5) at ff_hot; 5 values from 0.54653 to 2.471 (``signoff run signoff/balun_core.toml``)
