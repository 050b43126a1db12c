#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export OMP_NUM_THREADS=1
export OPENBLAS_NUM_THREADS=1

started=$SECONDS

print_pending() {
    echo "== open items (signoff/pending)"
    cat signoff/pending
}

finish() {
    local status=$?
    print_pending
    echo "== total: $((SECONDS - started)) s, exit $status"
    exit "$status"
}

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== $name"
    "$@"
    echo "== $name: $((SECONDS - start)) s"
}

install_package() {
    python3 -m venv .venv
    .venv/bin/pip install --quiet --disable-pip-version-check ".[test]"
}

print_pending
trap finish EXIT

stage install install_package

# Faults are planted in a copy of the tree, where the installed package would
# ignore the patch, so the package is imported from the working directory.
export PATH="$PWD/.venv/bin:$PATH"
export PYTHONPATH=.

# xdist's -n auto takes psutil's count of physical cores where psutil is
# installed, which ignores the affinity mask, so the allowed cores are counted
# here. Each file goes to one worker, so that its module fixtures (extracted
# cells, kits, ngspice pools) are built once and not on every worker.
cores=$(python -c 'import os; print(len(os.sched_getaffinity(0)))')
stage "unit tests" python -m pytest -q -n "$cores" --dist loadfile
stage "arc list" nodeshift arc-check --lib-root lib
stage "characterisation" nodeshift run --corner tt_025C_1v80 sdfxtp_1 dlxtp_1
stage "holdout check" nodeshift holdout --check --corner tt_025C_1v80 sdfxtp_1 dlxtp_1
stage "kit of the dictionary cells" nodeshift kit --corner tt_025C_1v80 sdfxtp_1 dlxtp_1 dlclkp_1 sdlclkp_2
stage "extraction of the clock gates" nodeshift extract dlclkp_1 sdlclkp_2
stage "dictionary check" nodeshift dictionary check --corner tt_025C_1v80 dlxtp_1 sdfxtp_1 dlclkp_1 sdlclkp_2
stage "dictionary playback" nodeshift dictionary playback --corner tt_025C_1v80 --list dictionary/playback.toml
stage "signoff seq_sample" signoff run signoff/seq_sample.toml
stage "extraction of the library" nodeshift extract sdfxtp_1 sedfxtp_1 dfrtp_4 dlxtp_1 dlclkp_1 sdlclkp_2
stage "signoff seq_library" signoff run signoff/seq_library.toml
