include = "signoff/demwake.limits.toml"

[[bench]]
name = "comp"
deck = "bench/comp.sp"

[[bench]]
name = "seq"
command = "python3 tools/seq_bench.py"
no_corners = "an RTL simulation"
