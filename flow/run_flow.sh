#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$flow_dir/.." && pwd)
flow_home=$(cd "${FLOW_HOME:?FLOW_HOME is not set}" && pwd)
work_dir=$(realpath -m "${1:?usage: run_flow.sh WORK_DIR [make targets]}")
shift

# Only build/ of the repository is left to tools.
case "$work_dir/" in
"$root"/build/*) ;;
"$root"/* | "$flow_home"/*)
	echo "run_flow.sh: the work folder must lie outside the sources and the flow" >&2
	exit 2 ;;
esac
mkdir -p "$work_dir"

# yosys-abc hangs where TMPDIR is long or the terminal is dumb
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then
	export TERM=xterm
fi

cd "$work_dir"
exec make -f "$flow_home/Makefile" \
	DESIGN_CONFIG="$flow_dir/config.mk" \
	WORK_HOME="$work_dir" \
	NUM_CORES="${NUM_CORES:-2}" \
	"${@:-finish}"
