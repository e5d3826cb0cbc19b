# Record of thrift_rail

Written by `doc/record.py` from the run folder of `.ci/run` on revision 9fc6a51. `thrift_rail.values.csv` holds the rows' values as signoff wrote them, and `thrift_rail.figures.csv` every figure that a bench printed, for each run.
