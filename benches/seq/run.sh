#!/bin/sh
# usage: benches/seq/run.sh BENCH FIGURE, from the project's root with SIGNOFF_DIR set
set -u

bench=$1
figure=$2
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

iverilog -g2012 -Wall -o "$folder/$bench.vvp" -s "$bench" "benches/seq/$bench.sv" rtl/*.sv || {
    echo "$bench: compile failed"
    exit 1
}

vvp -n "$folder/$bench.vvp" > "$folder/$bench.log" 2>&1
status=$?
cat "$folder/$bench.log"
if [ "$status" -ne 0 ]; then
    echo "$bench: vvp exited with status $status"
    exit 1
fi

grep -Eq "^$figure = [0-9]+\$" "$folder/$bench.log" || {
    echo "$bench: no line '$figure = N'"
    exit 1
}
