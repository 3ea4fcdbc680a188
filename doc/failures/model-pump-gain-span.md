# Pump gain read over too wide a span

The model bench reads the detector and pump gain as the slope of the settled net charge per cycle against the phase at the pins. The first version fitted a line through five shifts 15 ps apart around no shift. On a draft of the pump with DC-set switch levels at typical, that run found every point on one side of the null, and its line put the null at -79 ps with a slope of 438 uA. A second run centred there found -41 ps and 531 uA, and a third one, 20 ps wide, found -45 ps and 761 uA. The charge against phase is far from a straight line, so a wide fit gives neither the null nor the slope near lock.

The bench now takes a first run 160 ps wide only to find the pair of shifts that brackets no charge, and reads the gain and the offset from a second run 40 ps wide around that null, with a third run if the null still falls outside. A ten-cycle reading near the null scatters by about 1 fC, so a span of 20 ps, tried first, gave a slope that moved with that scatter.
