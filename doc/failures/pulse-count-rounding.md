# Captured pulses read as zero at ss_cold

A pulse bench run at ss_cold (schematic core) printed captured = 0 with three flags, each 45 to 61 ns after its peak, and held amplitudes within 5 mV.

Cause: the deck counts flag edges as the mean of a 0 or 1 vector times its length, which is not an exact integer in floating point, and it compared that count with `eq 1` and `eq flags`.

Fix: the pulse and phase decks compare counts to within a half.
