# no sleep poll: plain loops; "sleep" here is the cell's sleep state, never a wait
SLEEP_ENTRY = 11e-9        # s, sleep entered after the hold edge


def sleep_power(v, i):
    return v * i


def total(rows):
    out = 0.0
    for v, i in rows:
        out += sleep_power(v, i)
    while out > 1.0:
        out /= 2
    return out, SLEEP_ENTRY * 1e9, [sleep_power(v, 0.0) for v, _ in rows]
