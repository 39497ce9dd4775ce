# Test cases

Waveform files written by hand for the reader's failure cases. Each has the
layout of an ngspice `wrdata` table with a single time column and two vectors.

| File | Fault |
|---|---|
| garbled.dat | a letter O in place of a zero |
| truncated.dat | the last row has lost a column |
| nan.dat | a NaN sample |
