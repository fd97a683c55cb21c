# sleep poll at line 7: while ...: sleep
from time import sleep


def wait_for(proc):
    while proc.poll() is None:
        sleep(1)
    return proc.returncode
