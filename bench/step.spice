step: a 20 mv column step 2 ns after phi1 falls, at four pedestals a quarter lsb apart

* pedestals at ideal codes 450.2 to 450.95, so that with the step each pair stays inside codes 448 to 479
.csparam pedestal=0.952109375 height=0.02
.include step_frames.spice
.end
