# Model simulator and the DDS word in long records

The model runs in Verilator. On one record of 2^16 cycles (the long-spectrum record with the
model bench's tt parameters, 10 MHz input) Icarus 13 took 3.86 s of user time and Verilator
5.046 took 0.03 s, about 130 times less, after a compile of about 7 s that `make build` does
once. The HR3 set of the model bench (the drawn array and 500 draws, 24 phases, 2 tones, 230
cycles each, 5.5 million cycles) takes 2.7 s of CPU with Verilator, writing and reading the
record included, where Icarus would take about 5 minutes.

The first long record differed between the two simulators from cycle 1101 on, by up to 6.5 mV.
The word was computed as floor(8 + 7.5 sin(2 pi f T k)) with the product of frequency, clock
period and cycle number in floating point, and at a few cycles the sine lands so close to a
step of the floor that the two compilers round it apart. The bench now reduces the DDS phase
in integers, (k mod 200) 19 mod 200 for the 9.5 MHz word, so the word repeats exactly every
200 cycles and both simulators give the same record to the last printed digit (1e-11 V).

The gain deck's word list is built in floating point by ngspice and launches word 7 at cycle 200,
where the exact DDS gives 8. The model's conversion gain moves by 0.00003 dB with it, so the
model bench keeps the exact DDS. The ideal HR3 at the cosine phase is 34.80 dB with the exact
word and 34.71 dB with the rounded one, and the unit test holds the exact figure.

Runs: `vvp -n` and the Verilator binary on the same parameter file, outside CI.
