# Test cases of benches/make_tables.py

Every file here was written for `tests/test_make_tables.py`, in the format that
signoff writes `spec/values.csv` and that the `noise` bench prints to its
`command.log`. None of them comes from a simulation, and their figures describe no
run of the design.
