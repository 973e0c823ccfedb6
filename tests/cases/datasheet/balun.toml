# Configuration for the datasheet tests, with the project's rows of the pad and package step
include = "tests/cases/datasheet/balun.limits.toml"

[models]
no_liberty = "datasheet test case"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[bench]]
name = "package"
deck = "benches/package.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "cg_bias"
deck = "benches/cg_bias.sp"

[[bench]]
name = "flow"
command = "python3 flow/run.py"
no_corners = "datasheet test case"

[[spec]]
name = "s11_margin"
figure = "sparam.s11_max_db"
max = -11
unit = "dB"
about = "Input return loss with margin"

[[spec]]
name = "package_s11"
figure = "package.s11_max_db"
max = -10
unit = "dB"
about = "Input return loss through the package"

[[spec]]
name = "package_phase_balance"
figure = "package.phase_error_deg"
max = 8
unit = "deg"
about = "Phase balance through the package"

[[spec]]
name = "package_amplitude_balance"
figure = "package.amplitude_error_db"
max = 1.5
unit = "dB"
about = "Amplitude balance through the package"

[[spec]]
name = "supply_rejection"
figure = "supply.rejection_db"
min = 25
unit = "dB"
at = { vdd = [1.62, 1.98] }
about = "Supply rejection from 0.4 to 2.4 GHz"

[[spec]]
name = "cg_gm_min"
figure = "cg_bias.gm_ms"
min = 10
unit = "mS"
about = "CG transconductance"

[[spec]]
name = "cg_gm_max"
figure = "cg_bias.gm_ms"
max = 30
unit = "mS"
about = "CG transconductance"

[[spec]]
name = "setup_slack_ns"
figure = "flow.setup_slack_ns"
min = 0
corners = ["tt"]
reason = "datasheet test case"
unit = "ns"
about = "Setup slack of the routed register"
