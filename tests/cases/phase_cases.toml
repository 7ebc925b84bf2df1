# Phase measurement cases

# Sines of known phase at 1 GHz, lag in degrees against a reference peak at 0.25 ns
[[sine]]
lag_deg = 37.3
[[sine]]
lag_deg = 201.7
[[sine]]
lag_deg = 359.2
[[sine]]
lag_deg = 1.406

# Delays of whole interpolator steps at 1 GHz
[[delay]]
steps = 1
lag_deg = 1.40625
[[delay]]
steps = 64
lag_deg = 90.0

# Frequency offsets that make the phase drift between the two halves of a 16 ns window
[[drift]]
relative_frequency = 2.5e-5
refused = false
[[drift]]
relative_frequency = 1.0e-4
refused = true
