"""Clock rate and signal band of the DAC."""

CLOCK_HZ = 2.8224e6
BAND_HZ = (20.0, 20e3)
