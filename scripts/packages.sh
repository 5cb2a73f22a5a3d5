#!/usr/bin/env bash
set -uo pipefail

DEBIAN_PACKAGES=(build-essential cmake make ccache libtomlplusplus-dev nlohmann-json3-dev libboost-graph-dev libgtest-dev)
PYTHON_PACKAGES=(pytest==9.2.0 z3-solver==5.5.0.0 numpy==2.4.6 ortools==9.15.6755)

if [ -z "${PYTHON_EXE:-}" ] || [ ! -x "$PYTHON_EXE" ]; then
  echo "packages: PYTHON_EXE must name the Python that holds klayout.db" >&2
  exit 1
fi

missing_debian=()
for package in "${DEBIAN_PACKAGES[@]}"; do
  status=$(dpkg-query -W -f='${Status}' "$package" 2>/dev/null)
  [ "$status" = "install ok installed" ] || missing_debian+=("$package")
done

missing_python=()
for requirement in "${PYTHON_PACKAGES[@]}"; do
  name=${requirement%%==*}
  version=${requirement#*==}
  found=$("$PYTHON_EXE" -c "import importlib.metadata as m; print(m.version('$name'))" 2>/dev/null)
  [ "$found" = "$version" ] || missing_python+=("$requirement")
done

if [ ${#missing_debian[@]} -gt 0 ]; then
  echo "packages: installing ${missing_debian[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq && apt-get install -y -qq --no-install-recommends "${missing_debian[@]}" > /dev/null || exit 1
fi
if [ ${#missing_python[@]} -gt 0 ]; then
  echo "packages: installing ${missing_python[*]}"
  "$PYTHON_EXE" -m pip install -q --disable-pip-version-check "${missing_python[@]}" || exit 1
fi
exit 0
