# ==============================================================================
# limits.toml: locked rows of the datasheet's test configuration
# ==============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.62
temp    = -20
res     = "high"
cap     = "high"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name   = "sense_differential"
about  = "Sense-input differential, both fuse states"
figure = "column.differential_mv"
min    = 50
unit   = "mV"

[[spec]]
name    = "sense_settling"
about   = "Row select to differential within 5 mV of final"
figure  = "column.settling_ns"
max     = 15
unit    = "ns"
corners = ["ss"]
at      = {temp = [-20, 85]}
reason  = "slow corner at both ends of the temperature range"

[[spec]]
name      = "latch_offset"
about     = "Latch input offset, sigma of fixed-seed mismatch samples"
figure    = "latch_offset.offset_mv"
max       = 8
unit      = "mV"
samples   = 3
statistic = "sigma"

[[spec]]
name    = "model_settling_agreement"
about   = "Model against transistors on sense settling time"
figure  = "model.settling_error_pct"
max     = 15
unit    = "%"
corners = ["tt"]
reason  = "typical only"

[[spec]]
name    = "sequencer_bench_failures"
about   = "Self-checking sequencer bench, failed checks"
figure  = "sequencer_bench.failures"
max     = 0
unit    = "checks"
corners = ["tt"]
reason  = "a logic simulation"
