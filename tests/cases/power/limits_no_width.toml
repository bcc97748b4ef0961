kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "conversion"
figure = "pulse.converted"
min    = 1

[[spec]]
name   = "delay"
figure = "pulse.delay_ns"
max    = 3
