# Test inputs

The files here are made-up test inputs for `tests/test_datasheet.py` and for trial runs of `scripts/datasheet.py` (`--records tests/cases/records`). They are not simulation results or model records.
