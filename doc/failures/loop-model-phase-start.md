# Model divider started off balance

In the first settling run the model's fb frequency read 15.91 GHz (times 32) at the start and crept up to 15.99 GHz over 20 ns, although the fitted curve gave 16.006 GHz at the start voltage. The model phase started at -0.21 rad, so the model's CML output was 0.22 V off balance at the operating point. The converter's input coupling capacitors charged to that offset and then relaxed with their 12 ns time constant, which moved the converter's crossing point and looked like a frequency error. The model phase now starts at -pi, where its output is balanced, and the reference source is delayed to set the 200 ps phase error instead.
