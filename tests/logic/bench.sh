#!/bin/sh
# Logic benches in Icarus

set -u

usage() {
    echo "usage: sh tests/logic/bench.sh search|reset [+plusarg ...]" >&2
    exit 2
}

[ $# -ge 1 ] || usage
bench=$1
shift

case $bench in
    search)
        top=tb_trim_search
        sources="model/derelax_model.sv rtl/trim_ctrl.sv tests/logic/tb_trim_search.sv"
        figures="code_error_max cases code_above code_below range_errors"
        ;;
    reset)
        top=tb_trim_reset
        sources="rtl/trim_ctrl.sv tests/logic/tb_trim_reset.sv"
        figures="unknown_outputs unknown_state"
        ;;
    *)
        usage
        ;;
esac

# Refuse model parameters simulated from other sources than this tree's
if [ "$bench" = search ]; then
    params=""
    for corner in tt slow fast; do
        path=model/params/$corner.params
        for argument in "$@"; do
            case $argument in
                +params_$corner=*) path=${argument#*=} ;;
            esac
        done
        params="$params $path"
    done
    echo "bench.sh: checking the sources of$params"
    if ! ${PYTHON:-python3} -m derelax.digest --check $params; then
        echo "bench.sh: the model's parameters are stale; regenerate them with the model bench and make model-params" >&2
        exit 1
    fi
fi

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder" || exit 1
log=$folder/$top.log
status=$folder/$top.status
rm -f "$folder/$top.vvp" "$log" "$status"

# Compile
echo "bench.sh: compiling $top into $folder"
if ! iverilog -g2012 -s "$top" -o "$folder/$top.vvp" $sources; then
    echo "bench.sh: compile of $top failed" >&2
    exit 1
fi

# Run, passing the output through as it comes
echo "bench.sh: running $top"
{ vvp -n "$folder/$top.vvp" "$@"; echo $? > "$status"; } 2>&1 | tee "$log"
result=$(cat "$status" 2>/dev/null)
if [ "$result" != 0 ]; then
    echo "bench.sh: $top exited with status ${result:-unknown}" >&2
    exit 1
fi

# Check that every figure was printed
for figure in $figures; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
        echo "bench.sh: $top printed no line '$figure = number'" >&2
        exit 1
    fi
done
echo "bench.sh: $top finished"
