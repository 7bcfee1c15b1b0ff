"""Sizing of the amplifier from the kit's devices."""
