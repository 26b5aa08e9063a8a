# Spectral leakage hid the third-order shaping

The first noise-shaping check in tests/test_mash.py took the power spectrum of y at N = 13.2 over 65536 cycles with no window and expected more than 60 dB between the upper half band and the band below fs/128. It found 53 dB, because the sequence is not periodic in the record and the leakage of a rectangular window set a floor near 1 in the lowest bins. With a Hann window the floor falls by three decades, and the check now compares adjacent octaves below fs/32, which rise by x61 to x66 in power, as (1 - 1/z)^3 predicts (x64), against x16 for second order.
