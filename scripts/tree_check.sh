#!/bin/bash
# make test must write no tracked file: a committed view, report or table that
# make test regenerated in place would make its "committed equals
# regenerated" check compare a file with itself.
#   tree_check.sh start FILE   record the tracked files' state (status + diff)
#   tree_check.sh end FILE     PASS/FAIL ci/tracked_files_unchanged against it
#   tree_check.sh selftest     a scratch repository whose tracked file is
#                              changed between start and end must FAIL
set -u
state() { git status --porcelain --untracked-files=no; git diff HEAD | sha1sum; }
case "${1:-}" in
  start) state > "$2" ;;
  end)
    if [ ! -s "$2" ]; then echo "FAIL ci/tracked_files_unchanged: no start state ($2)"; exit 0; fi
    now=$(state)
    if [ "$now" = "$(cat "$2")" ]; then
      echo "PASS ci/tracked_files_unchanged: make test wrote no tracked file"
    else
      echo "FAIL ci/tracked_files_unchanged: make test changed tracked files: $(diff <(cat "$2") <(echo "$now") | grep '^>' | head -5 | tr '\n' ' ')"
    fi ;;
  selftest)
    d=$(mktemp -d); trap 'rm -rf "$d"' EXIT
    here=$(cd "$(dirname "$0")" && pwd)
    ( cd "$d" && git init -q && echo a > f && git add f && git -c user.name=t -c user.email=t@t commit -qm t \
      && "$here/tree_check.sh" start s && echo b > f && "$here/tree_check.sh" end s ) > "$d/out" 2>&1
    if grep -q '^FAIL ci/tracked_files_unchanged: make test changed tracked files' "$d/out"; then
      echo "PASS faults/tracked_file_written caught: a tracked file changed during the run"
    else
      echo "FAIL faults/tracked_file_written: a changed tracked file was not caught ($(head -c 200 "$d/out"))"
    fi ;;
  *) echo "usage: tree_check.sh start|end FILE | selftest" >&2; exit 2 ;;
esac
