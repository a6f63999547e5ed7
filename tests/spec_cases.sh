#!/bin/bash
# The spec check (flow/spec_check.tcl) against the brief's table: the real tree must match it (exit 0), a malformed
# brief line is bad input (exit 2), and each just-past case of tests/cases/spec/just_past.tsv (a copy of one real
# file with one figure moved just past the brief, made now so that no case goes stale) must exit 1 and print its
# MISMATCH line. Scratch copies in build/spec_cases/. Prints pass/FAIL per case and
# "spec cases: N passed, M failed"; exits non-zero on any failure.
set -u
cd "$(dirname "$0")/.."
S=build/spec_cases; rm -rf $S; mkdir -p $S
pass=0; fail=0
# name, expected exit, regexp, command...: the command must exit so and print a line matching the regexp
expect() {
  local name=$1 code=$2 pat=$3; shift 3
  "$@" > $S/$name.log 2>&1; local rc=$?
  if [ $rc -eq $code ] && grep -qE -- "$pat" $S/$name.log; then pass=$((pass+1)); echo "pass  $name"
  else fail=$((fail+1)); echo "FAIL  $name: expected exit $code and /$pat/, got exit $rc ($S/$name.log)"; fi
}
bad() { fail=$((fail+1)); echo "FAIL  $1: $2"; }

# the editor: in a .yaml, WHERE is a key path (keys from the top, found by indentation) whose scalar becomes VALUE,
# the rest of the file as it is; in any other file WHERE is text that must occur exactly once, replaced by VALUE
cat > $S/edit.tcl <<'EOF'
lassign $argv file where value
set fh [open $file]; set text [read $fh]; close $fh
if {[file extension $file] eq ".yaml"} {
    set out {}; set path {}; set hits 0
    foreach line [split $text \n] {
        if {[regexp {^( *)([A-Za-z_][A-Za-z0-9_]*):(.*)$} $line -> ind key rest]} {
            # the keys this line sits under: those less indented than it
            while {[llength $path] && [lindex $path end 0] >= [string length $ind]} { set path [lrange $path 0 end-1] }
            lappend path [list [string length $ind] $key]
            if {[lmap k $path {lindex $k 1}] eq $where} {
                regexp {\s+#.*$} $rest comment
                set line "$ind$key: $value[expr {[info exists comment] ? $comment : ""}]"; incr hits
            }
        }
        lappend out $line
    }
    set text [join $out \n]
} else {
    set hits [expr {([string length $text] - [string length [string map [list $where ""] $text]]) / [string length $where]}]
    set text [string map [list $where $value] $text]
}
if {$hits != 1} { puts stderr "'$where' found $hits times in $file (need exactly once)"; exit 1 }
set fh [open $file w]; puts -nonewline $fh $text; close $fh
EOF

datasheets=$(for d in blocks/*/; do c=$(basename $d); [ -f blocks/$c/cace/$c.yaml ] && echo blocks/$c/cace/$c.yaml; done)

expect real_tree 0 "^spec check: [0-9]+ checks, 0 mismatches" tclsh flow/spec_check.tcl
cp spec/brief.tsv $S/brief_malformed.tsv
printf 'limit\thawkcmp_comparator\toffset\tmaximum\n' >> $S/brief_malformed.tsv
expect malformed_brief_line 2 "^ERROR: .*brief_malformed.tsv:[0-9]+: malformed line" \
  tclsh flow/spec_check.tcl -brief $S/brief_malformed.tsv

while IFS=$'\t' read -r name file where value pat; do
  [[ -z "$name" || "$name" == \#* ]] && continue
  dir=$S/$name; mkdir -p $dir
  # copy the folder the check reads the file from, then move the figure in the copy
  case $file in
    blocks/*/cace/*) cell=${file#blocks/}; cell=${cell%%/*}; src=blocks/$cell/cace ;;
    flow/*) src=flow ;;
    spec/*) src=spec ;;
    *) bad $name "file $file is not under blocks/<cell>/cace, flow or spec"; continue ;;
  esac
  if [ ! -f "$file" ]; then bad $name "$file not found (stale case)"; continue; fi
  cp -r $src $dir/
  copy=$dir/$(basename $src)/${file#$src/}
  if ! tclsh $S/edit.tcl "$copy" "$where" "$value" 2> $dir/edit.err; then bad $name "stale case: $(cat $dir/edit.err)"; continue; fi
  args=()
  for y in $datasheets; do
    [ "$src" != flow ] && [ "$src" != spec ] && [ "$y" = "$src/$cell.yaml" ] && y=$dir/cace/$cell.yaml
    args+=(-datasheet "$y")
  done
  [ $src = flow ] && args+=(-lib $dir/flow/lib.tcl)
  [ $src = spec ] && args+=(-brief $dir/spec/brief.tsv)
  expect $name 1 "$pat" tclsh flow/spec_check.tcl "${args[@]}"
done < tests/cases/spec/just_past.tsv

echo "spec cases: $pass passed, $fail failed"
[ $fail -eq 0 ]
