# the energy bench with its difference from the hand count split into parts, for signoff sim only
include = "signoff/cdac7.toml"

[[bench]]
name = "energy_parts"
cell = "cdac7"
command = "build/venv/bin/python benches/energy.py parts"
