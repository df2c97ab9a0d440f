#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

packages=(g++ cmake make libz3-dev z3 libtomlplusplus-dev catch2 libboost-dev)

# python3-venv only serves the distribution's own python
if ! python3 -c 'import ensurepip, venv' 2>/dev/null; then
    packages+=(python3-venv)
fi

missing=()
for package in "${packages[@]}"; do
    if ! dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q 'install ok installed'; then
        missing+=("$package")
    fi
done

if ((${#missing[@]})); then
    if ((EUID != 0)); then
        echo "install-deps: missing ${missing[*]}, and installing them needs root" >&2
        exit 1
    fi
    echo "install-deps: installing ${missing[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q --no-install-recommends "${missing[@]}"
fi

# the venv is rebuilt when requirements.txt changes
mkdir -p build
if ! cmp -s requirements.txt build/venv/requirements.txt; then
    echo "install-deps: making build/venv from requirements.txt"
    rm -rf build/venv
    python3 -m venv build/venv
    build/venv/bin/python -m pip install -q --no-input -r requirements.txt
    cp requirements.txt build/venv/requirements.txt
fi

touch build/deps.stamp
