# A drawn load whose netlist run failed before every transient deck started its operating point with gmin stepping.
# It came from a random draw of 24 loads a pad and corner (seed 20261222). 1611 ohm is 4.95 times the pad's
# on-resistance at this corner.
pad = "sg13g2_IOPadInOut4mA"
corner = "max"
kind = "r-to-supply"
r = 1611.0
r_on = 325.5
edge = "rise"
