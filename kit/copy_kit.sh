#!/usr/bin/env bash
# Usage: kit/copy_kit.sh INSTALLED_PDK_ROOT COPY_PDK_ROOT
set -euo pipefail
installed=$(realpath "$1")/ihp-sg13g2
copy=$(realpath -m "$2")/ihp-sg13g2
patch_file=$(realpath "$(dirname "$0")/svaricap_tlevc.patch")
models=libs.tech/ngspice/models
patched=" $models/sg13g2_svaricaphv_mod.lib $models/sg13g2_svaricaphv_mod_mismatch.lib "

test -d "$installed/$models" || { echo "copy_kit: no ihp-sg13g2 kit under $1" >&2; exit 1; }
case $copy in "$installed"*) echo "copy_kit: $2 lies inside the installed kit" >&2; exit 1 ;; esac
rm -rf "$copy"

# LINKS AND COPIES
# Real folders only down to the model folder; the two SVaricap files are copied, the rest linked.
for level in . libs.tech libs.tech/ngspice $models; do
  mkdir -p "$copy/$level"
  for entry in "$installed/$level"/* "$installed/$level"/.[!.]*; do
    [ -e "$entry" ] || continue
    name=${level#.}${level:+/}${entry##*/}
    name=${name#/}
    case "$models/" in "$name/"*) continue ;; esac
    case $patched in *" $name "*) cp "$entry" "$copy/$name" ;; *) ln -s "$entry" "$copy/$name" ;; esac
  done
done

# KIT FIX
patch --quiet --forward -p1 -d "$copy" < "$patch_file"
