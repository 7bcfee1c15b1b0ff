"""The amplifier: OTA, switches and the switched-capacitor block."""
