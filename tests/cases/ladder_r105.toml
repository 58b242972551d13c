# The ladder of m5w4 at tt with every R times 1.05 and every L as synthesised (design review finding 18)
case = "m5w4"
corner = "tt"
sections = 8
resistance_factor = 1.05
