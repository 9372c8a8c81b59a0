# False currents at X with trapezoidal integration

The first core runs showed an alternating error at X from period to period, larger than the sample error the cells could explain.

Cause: trapezoidal integration rings on the switched memory nodes after each clock edge, and the comparator window integrates that ringing.

Fix: every bench with switched cells uses `method=gear`.
