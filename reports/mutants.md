# Damaged copies tried and caught

Written by `tests/conftest.py` at the end of the last `make test` run: every test that plants a
damaged copy (mutant) and asserts that a check catches it. *caught* = the test passed.

| test | what is damaged / which check | result |
|---|---|---|
| `tests/test_unmet.py::test_check_catches_a_dropped_row` |  | caught |

1 of 1 damaged copies caught.
