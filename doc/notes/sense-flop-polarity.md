# Column flop captured on the falling edge of SE

The first bring-up of the array with a stand-in delay line wrote every word correctly but read
0xFFFF from every row. The column flop in levwake_sense had its clock phases exchanged on all
eight clocked devices: the master passed data while CK was high and the slave while CK was low.
The flop therefore captured on the falling edge of SE, after the timing wordline had fallen and
the precharge had already restored the bitline, so every bit read as 1.

Fix: the master pass gate and the slave keeper now conduct while CK is low, and the slave pass
gate and the master keeper while CK is high. The same bring-up then read 0x5555, 0xAAAA and
0x0F0F back from rows 0, 1 and 5 (tt, schematic, scratch run with a stand-in delay line).
