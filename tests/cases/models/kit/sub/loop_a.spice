.include loop_b.spice
