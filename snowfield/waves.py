"""Held output levels of the whole-core benches, read from their waveforms."""

from snowfield import measure, stimulus

WAVES = ["time", "v(outp)", "v(outn)", "v(refp)", "v(refn)"]


def outputs(table, instants):
    """Differential and common-mode output at the given instants."""
    positive = measure.sample(table["time"], table["v(outp)"], instants)
    negative = measure.sample(table["time"], table["v(outn)"], instants)
    return positive - negative, 0.5 * (positive + negative)


def element_levels(table, schedule):
    """Held output with every element off, and with each element on alone, element 0 to 14."""
    off_cycle, element_cycles = stimulus.testmode_cycles(schedule)
    level_off, _ = outputs(table, [schedule.held_after(off_cycle)])
    levels, _ = outputs(table, [schedule.held_after(cycle) for cycle in element_cycles])
    return level_off[0], levels
