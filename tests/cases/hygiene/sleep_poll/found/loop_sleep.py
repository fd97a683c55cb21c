# sleep poll at line 9: time.sleep inside a for loop
import time


def wait_for(path):
    for _ in range(100):
        if path.exists():
            return True
        time.sleep(0.1)
    return False
