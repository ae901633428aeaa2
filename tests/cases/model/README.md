Block tables for the tests of scripts/model_bench.py, written by make_cases.py from
known parameters, so that the fit must return them. blocks_good.txt is the clean table,
and the other files are damaged copies of it.
