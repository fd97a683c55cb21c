#!/usr/bin/env bash
# no sleep poll: a plain loop; the sleep bench is named after the cell's sleep state
for f in build/*/sleep.json; do
    echo "$f"
done
