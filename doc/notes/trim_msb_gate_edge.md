# Trim MSB heavy at fast

## What was seen

After the array switches were widened and the trim plates enlarged, `signoff sim
signoff/lecsam.toml trim --corner fast --samples 0 -j 1` on commit 187fa51 gave a DNL of 0.501 LSB against 0.5,
all of it in the step from code 15 to 16 (1.566 mV against a mean of 1.043 mV). A least-squares
fit of the 32 levels gave bit weights of 1.039, 2.062, 4.100, 8.187 and 16.954 mV, so bit 4 weighed
0.33 LSB more than sixteen times bit 0. At tt the DNL was 0.05 LSB.

## Cause

Every bit's share gates came from NOR gates of the same size (0.3 um NMOS, 0.9 um PMOS), while
the switch gates that they drive grow from 0.6 um for bit 0 to 9.6 um for bit 4. When phi2b rises,
the MSB's share gates fall slowest. At fast the gap between phi2b rising and phi1 rising is
the shortest of the corners (about 0.15 ns), so the MSB's share switches were still partly on
when its plates started to sample, and each cycle bled extra charge between the output and the
reference that only that bit sees.

## Fix

The NOR gates of bit 3 are twice the minimum and those of bit 4 four times, so each share gate
falls at about the rate of bit 2's. On commit 052dfba, with the same command at fast and at tt:

| Corner | Step | Smallest step | DNL | Range |
|---|---|---|---|---|
| fast | 1.021 mV | 0.971 mV | 0.049 LSB | 15.83 mV |
| tt | 1.064 mV | 1.012 mV | 0.049 LSB | 16.49 mV |

The range at fast keeps 0.33 mV above its 15.5 mV, because the extra MSB charge no longer widens
it.
