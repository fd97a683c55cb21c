# Planted sleep-based polls

Inputs of `tests/test_hygiene.py` (the no-wall-clock check): every file in `found/` waits on the
clock by sleeping between looks and must be found, at the line named in its first comment; every
file in `clean/` loops without sleeping (its "sleep" is the cell's sleep state) and must not be.
The project's own scan leaves this folder out.
