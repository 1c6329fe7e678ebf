step falling: a 20 mv column step down 2 ns after phi1 falls, at four pedestals a quarter lsb apart

* pedestals at ideal codes 477.7 to 478.45, so that with the step each pair stays inside codes 448 to 479
.csparam pedestal=0.973203125 height=-0.02
.include step_frames.spice
.end
