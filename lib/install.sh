#!/usr/bin/env bash
# Installs the Debian packages the flow uses that this machine lacks, then checks every tool
# (lib/require_tools.sh). The EDA tools (ngspice, xschem, Magic, Netgen, KLayout) and the SKY130
# kit come with the machine; they are not in Debian's packages at these versions, so a missing
# one is reported and the script fails.
set -euo pipefail
cd "$(dirname "$0")/.."
need_apt=()
command -v tclsh   >/dev/null || need_apt+=(tcl)
command -v make    >/dev/null || need_apt+=(make)
command -v patch   >/dev/null || need_apt+=(patch)
command -v timeout >/dev/null || need_apt+=(coreutils)
echo 'package require json; package require csv' | tclsh >/dev/null 2>&1 || need_apt+=(tcllib)
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "installing: ${need_apt[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq && apt-get install -y -qq "${need_apt[@]}"
fi
mkdir -p "${HOME:-/tmp}/.xschem"
bash lib/require_tools.sh
