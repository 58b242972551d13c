case = "m5w4"
corner = "tt"

# Unseen points judged, in Hz
judged_low_hz = 1.26e9
judged_high_hz = 2.0e9

# LF band with R0 and L0 alone
[lf]
a = 0.0
b = 0.0
