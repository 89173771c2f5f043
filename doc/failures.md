# Design failures

Each entry gives what failed, its cause and its fix. Attempts at a limit that is still missed are recorded under that limit.

## Bench models

- The shot-noise resistor of the photodiode model gave no noise in .noise. Its value used `temper`, which makes ngspice treat it as a behavioural resistor, and those are noiseless. The value is now fixed at 27 C and follows the absolute temperature through tc1 = 1/300.15, so 4kT/R stays 2qI at every temperature (checked at 0, 27 and 70 C against 2qI for 200 pA).
