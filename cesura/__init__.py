"""cesura-cells: SKY130 layout primitives and the controlled-gain amplifier."""
