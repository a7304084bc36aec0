# ==============================================================================
# macro.toml: test configuration of the datasheet reader
# ==============================================================================

include = "limits.toml"

[[bench]]
name = "column"
deck = "column.sp"

[[bench]]
name = "latch_offset"
deck = "latch_offset.sp"

[[bench]]
name = "header"
deck = "header.sp"

[[bench]]
name    = "model"
command = "python3 -m frafuse.model_bench"
cell    = ["sense_column"]

[[bench]]
name    = "sequencer_bench"
command = "bench/sequencer_bench.sh"

[[spec]]
name   = "reset_hold"
about  = "Power-down release to reset release"
figure = "header.reset_release_ns"
min    = 50
unit   = "ns"

[[spec]]
name    = "column_mismatch_read"
about   = "Data errors of the column read, every fixed-seed mismatch sample"
figure  = "column.data_errors"
max     = 0
samples = 3
corners = ["ff"]
reason  = "the smallest differentials are at ff"
