"""snowfield-dac design scripts: modulator, DWA reference, stimuli and measurements."""
