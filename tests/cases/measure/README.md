# Measurement test inputs

These files are written by hand in the `wrdata` layout and hold the inputs that the measurement program must refuse. The known-answer signals are not stored here. `make -C measure test` generates them in `build/measure/scratch` from `measure/test_measure.cpp` each time it runs.

| File | Content | Expected failure |
|---|---|---|
| `garbled_word.txt` | a letter O in place of a zero on line 4 | garbled line |
| `garbled_columns.txt` | line 5 lacks its value | garbled line |
| `short_train.txt` | vector 0 has one rising edge, vector 1 is flat | too few edges, index out of range, reference with no edges |
| `garbled_spectrum.txt` | a letter O in place of a zero on line 3 | garbled spectrum line |
| `garbled_sources.txt` | line 2 lacks its density | garbled source line |

The missing-file case asks for `absent.txt`, which must not exist in this folder.
