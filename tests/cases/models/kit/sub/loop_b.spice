.include loop_a.spice
