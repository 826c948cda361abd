# Example constants for the CI sample, about 60 mV of DC shift after 10 years at 0.70 V and 25 C.
dVt0 = 0.0278      # V
A = 2.0            # 1/V
Ea = 0.1           # eV
B = 0.5            # no unit
beta = 0.5         # no unit
n = 0.1666666667   # no unit, 1/6 when left out
