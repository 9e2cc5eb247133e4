#!/bin/sh
# Crossed corners
set -u

jobs=${JOBS:-6}
per_run=${PER_RUN:-3}
signoff=${SIGNOFF:-signoff}
out=build/crossed

# Split the cores between crossings run side by side
[ "$per_run" -gt "$jobs" ] && per_run=$jobs
parallel=$((jobs / per_run))

# Pick each block's shortest testbench, or the testbenches and crossings named in BENCHES and CROSSINGS
benches=${BENCHES:-"startup loop_bandgap loop_refbuf loop_tia loop_driver atest sequencing powerdown function wakeup"}
only=${CROSSINGS:-}
# Take a [[bench]] once its deck exists, or at once when it is a command bench
has_bench() {
  deck=$(awk -v want="$2" '
    /^\[/ { bench = ($0 == "[[bench]]"); found = 0 }
    bench && $0 == "name = \"" want "\"" { found = 1 }
    found && /^deck = / { gsub(/^deck = "|"$/, ""); print; exit }
    found && /^command = / { print "command"; exit }' "$1")
  [ "$deck" = command ] || { [ -n "$deck" ] && [ -f "$deck" ]; }
}
if [ -n "${BENCHES:-}" ]; then
  :
elif has_bench signoff/jonpzdrv.toml swing; then
  benches="$benches swing"
else
  echo "crossed: no swing testbench in signoff/jonpzdrv.toml, left out"
fi
ladder=no
if [ -n "${BENCHES:-}" ]; then
  :
elif has_bench signoff/ladder.toml ladder; then
  ladder=yes
else
  echo "crossed: no ladder testbench in signoff/ladder.toml, left out"
fi

mkdir -p $out
rm -f $out/*.log $out/*.toml $out/summary.txt

# Write one configuration for each crossing
corner() {
  name=$1 process=$2 vdd=$3 temp=$4 rc=$5 logic=$6
  for config in jonpzdrv ladder; do
    {
      echo "include = \"signoff/$config.toml\""
      echo "[[corner]]"
      echo "name = \"$name\""
      echo "process = \"$process\""
      echo "vdd = $vdd"
      echo "temp = $temp"
      if [ "$rc" != nominal ]; then
        echo "res = \"$rc\""
        echo "cap = \"$rc\""
      fi
      echo "params = {vdd_logic = $logic}"
    } >$out/$name.$config.toml
  done
  case " $only " in
    "  " | *" $name "*) echo "$name" ;;
  esac
}
crossings=$(
  corner ss_cold_high ss 4.5 -40 high 1.6
  corner ff_hot_low ff 3.0 85 low 1.95
  corner ss_rc_low ss 3.0 -40 low 1.6
  corner ff_rc_high ff 4.5 85 high 1.95
  corner sf_cold_high sf 4.5 -40 nominal 1.6
  corner sf_hot_low sf 3.0 85 nominal 1.95
  corner fs_cold_high fs 4.5 -40 nominal 1.6
  corner fs_hot_low fs 3.0 85 nominal 1.95
  corner ss_hot_low ss 3.0 85 high 1.6
)
[ -n "$crossings" ] || { echo "crossed: no crossing named $only"; exit 1; }

# Draw the ladder, which every channel testbench simulates from its extraction
make --no-print-directory layout || { echo "crossed: ladder layout failed"; exit 1; }

# List the runs, one a crossing and configuration
runs=$out/runs.txt
: >$runs
for name in $crossings; do
  echo "$name jonpzdrv $benches" >>$runs
  [ $ladder = yes ] && echo "$name ladder ladder" >>$runs
done

# Run them a few at a time
echo "crossed: $(wc -l <$runs) runs, $parallel at a time with -j $per_run"
export signoff out per_run
xargs -P "$parallel" -L 1 sh -c '
  name=$0 config=$1; shift
  log=$out/$name.$config.log
  echo "crossed: start $name $config ($*)"
  $signoff sim $out/$name.$config.toml "$@" --corner $name -j $per_run --out $out/$name.$config >$log 2>&1
  status=$?
  echo "exit status $status" >>$log
  echo "crossed: done $name $config, exit status $status"
  exit $status
' <$runs
status=$?

# Gather what signoff printed
for name in $crossings; do
  for config in jonpzdrv ladder; do
    [ -f $out/$name.$config.log ] || continue
    echo "== $name $config"
    cat $out/$name.$config.log
    echo
  done
done >$out/summary.txt
echo "crossed: wrote $out/summary.txt"
exit $status
