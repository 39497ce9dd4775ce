# Test cases

Inputs written for the failure cases of the waveform reader and of the
operating-point table. The .dat files have the layout of an ngspice `wrdata`
table with a single time column and two vectors, and the .log files hold an
ngspice `show m` table.

| File | Fault |
|---|---|
| garbled.dat | a letter O in place of a zero |
| truncated.dat | the last row has lost a column |
| nan.dat | a NaN sample |
| op_show.log | a `show m` table of four devices with known margins |
| op_show_garbled.log | a letter O in a vds value |
| op_show_short.log | a vdsat row that has lost a column |
| model_garbled.txt | a model parameter file with a letter O in place of a zero |
| model_short.txt | a model parameter file that ends before ip3_d_v |
| mixer_core_holds.spice | a mixer core whose nine capacitors on BB0..BB7 and VSS must be found, beside a coupling capacitor, a switch and another subcircuit that must not |
