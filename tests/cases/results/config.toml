# A typed stand-in for a sign-off configuration: the limits above and the project's rows.
include = "tests/cases/results/limits.toml"

[[bench]]
name = "reset"
deck = "benches/reset.sp"

# max rows, values rising and falling by corner
[[spec]]
name = "reset_ron"
figure = "reset.ron_kohm"
max = 5
unit = "kOhm"
about = "Reset switch on-resistance"

[[spec]]
name = "reset_residue"
figure = "reset.residue_counts"
max = 0.25
unit = "count"
about = "4-clock reset residue"

# min rows, values rising and falling by corner
[[spec]]
name = "dump_stability"
figure = "dump_stability.pm_dump_deg"
min = 60
unit = "deg"
about = "DUMP buffer phase margin"

[[spec]]
name = "assist_stability"
figure = "assist_stability.pm_assist_deg"
min = 60
unit = "deg"
about = "Start-up loop phase margin"

# two values at one corner
[[spec]]
name = "comparator_kick"
figure = "comparator.kick_mv"
max = 0.9
unit = "mV"
about = "Comparator kick"

# no value: the bench gave none
[[spec]]
name = "bias_startup"
figure = "bias.t_settle_us"
max = 1.025
unit = "us"
about = "Bias start-up"

[[spec]]
name = "model_transfer"
figure = "model_params.err_max"
max = 2
unit = "count"
about = "Model's transfer error"

[[spec]]
name = "ctrl_bench"
figure = "ctrl.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "a logic bench has no analog corner"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "Controller: worst setup slack"
