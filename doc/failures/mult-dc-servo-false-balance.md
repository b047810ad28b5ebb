# Common-mode servo of mult_dc finds a false balance

The first bench servo was a plain transresistance from the common-mode virtual-ground current to vcmc, with no limit. The operating point settled at vcmc = 218 V, where the gate current of the compensators supplied the common-mode current. The servo is now a tanh clipped 50 mV inside the rails, which leaves only the real balance (vcmc = 1.87 V at tt).
