# Garbled PWL pairs skipped by the model bench

While the model bench's stimulus reader was given its test cases, a PWL source with a pair `10n abc` and a pair in us (`30u 0.9`) was read without an error. The two pairs were left out and the points on either side were joined, so the model would have run on a different pulse than the transistors.

Cause: the reader collected every match of a number with an `n` suffix and a number after it, anywhere after `pwl(`, and passed over whatever did not match.

Fix: the reader takes the fields between `pwl(` and its closing parenthesis in pairs and stops the bench on a field that is not a time in ns or a voltage, an odd number of fields, a time that does not increase, a missing closing parenthesis or fewer than two points. The three stimuli in `tests/cases/` read to the same points as before.
