# Test inputs

Most waveforms are made by the tests themselves from sines of known phase. The files here are
hand-written.

| file | holds |
|---|---|
| garbled_wave.txt | a wrdata table whose third row has a field that is not a number |
