#!/bin/sh
# install_debian: the Debian packages agbench runs that a fresh machine may lack. Each is checked with dpkg-query;
# apt-get update and apt-get install run once, and only for what is missing. Needs root (CI runs as root).
# What it cannot install (ngspice, Magic, KLayout, Netgen, xschem, OpenVAF, the kit) flow/check_tools.sh checks.
set -u
missing=""
need() { dpkg-query -W -f='${Status}' "$1" 2>/dev/null | grep -q ' ok installed$' || missing="$missing $1"; }
need tcl8.6     # tclsh8.6 and the tcltest package (libtcl8.6): bin/agbench, tests/all.tcl
need tcl        # the name `tclsh` that the Makefile, bin/agbench and the tests call
need make       # the README's two commands, `make` and `make test`
need coreutils  # md5sum (tests), nproc (lib/corners.tcl), mktemp (.ci/run), env (tests), mkdir (lib/util.tcl's run folders)
need findutils  # find (tests/zz_tree.test: files written during the test run)
need git        # tests/zz_tree.test: the checkout as the tests found it (git status, git ls-files)
need dash       # /bin/sh: flow/*.sh run with `sh`, and the kit's run_drc.py starts klayout through a shell
# python3 + python3-venv: only when the Python that makes build/venv (VENV_PYTHON, default python3) cannot
# make a venv (a pyenv Python has venv and ensurepip built in; Debian's needs python3-venv)
py=${VENV_PYTHON:-python3}
if ! "$py" -c 'import venv, ensurepip' >/dev/null 2>&1; then need python3; need python3-venv; fi
if [ -z "$missing" ]; then
    echo "debian: all Debian packages present (tcl8.6 tcl make coreutils findutils git dash; Python venv from $py)"
    exit 0
fi
echo "debian: missing:$missing; installing with apt-get"
if [ "$(id -u)" != 0 ]; then echo "debian: FAILED: not root; run as root: apt-get update && apt-get install$missing"; exit 1; fi
export DEBIAN_FRONTEND=noninteractive
apt-get update || { echo "debian: FAILED: apt-get update"; exit 1; }
# shellcheck disable=SC2086
apt-get install -y --no-install-recommends $missing || { echo "debian: FAILED: apt-get install$missing"; exit 1; }
echo "debian: installed:$missing"
