#!/usr/bin/env bash
# sleep poll at line 5: a shell loop that sleeps between looks
while [ ! -e done.flag ]
do
    sleep 1
done
