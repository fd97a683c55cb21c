# sleep poll at line 5: a poll count multiplied by a sleep
MAX_POLLS = 50
POLL_S = 0.2

WAIT_S = MAX_POLLS * POLL_S
