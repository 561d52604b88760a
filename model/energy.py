def relative_error_pct(model, reference):
    """Size of the model's error against a reference, in percent of the reference."""
    if reference <= 0:
        raise ValueError(f"reference {reference} is not positive")
    return abs(model - reference) / reference * 100.0


def wake_energy(column_energy, columns, sequencer_energy, access_energy):
    """Energy of one wake: the virtual rails of every column, the sequencer's cycles and the first access."""
    return {"rails": column_energy * columns, "sequencer": sequencer_energy, "access": access_energy,
            "total": column_energy * columns + sequencer_energy + access_energy}


def break_even_time(overhead_energy, awake_power, sleep_power):
    """Shortest sleep that saves energy against staying awake with the clock stopped.

    Sleeping saves (awake - sleep) power for the whole sleep and costs the overhead once, so the two
    balance at t = E / (P_awake - P_sleep).
    """
    if awake_power <= sleep_power:
        raise ValueError("sleep draws no less than the awake macro, so sleeping never saves energy")
    if overhead_energy < 0:
        raise ValueError("the overhead energy is negative")
    return overhead_energy / (awake_power - sleep_power)
