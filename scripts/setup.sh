#!/usr/bin/env bash
# debian packages and folders that the make targets need, installed only where missing
set -eu

packages="make patch rsync tcl8.6 tcllib g++ gnuplot-nox"
missing=""
for package in $packages; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing="$missing $package"
done
if [ -n "$missing" ]; then
    if [ "$(id -u)" -eq 0 ]; then
        sudo=""
    else
        sudo="sudo"
    fi
    $sudo apt-get update -q
    DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -q $missing
fi

# the simulators, the netlister, the layout tools and the sign-off come with the machine, not from debian
for tool in ngspice verilator xschem magic signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool not found on PATH" >&2; exit 1; }
done
command -v c++ >/dev/null || { echo "setup: no c++ compiler for verilator on PATH" >&2; exit 1; }
python="${PYTHON_EXE:-/opt/eda/bin/python3}"
"$python" -c "import klayout.db, klayout.lay" 2>/dev/null || { echo "setup: $python has no klayout module" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }

# xschem exits without a netlist when HOME has no .xschem folder
mkdir -p "$HOME/.xschem"
