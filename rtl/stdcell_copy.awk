# Copies the named subcircuits (cells="a b") out of the kit's standard-cell
# SPICE and gives each MOS the junction areas and perimeters that the kit's
# xschem symbols give a single-finger device, because the kit's netlist has none.

BEGIN {
  count = split(cells, names, " ")
  for (i = 1; i <= count; i++)
    wanted[names[i]] = 1
  copying = 0
  found = 0
}

$1 == ".subckt" && ($2 in wanted) {
  copying = 1
  found++
  print
  next
}

copying && tolower($1) == ".ends" {
  copying = 0
  print
  print ""
  next
}

copying && /^X/ {
  width = ""
  for (i = 1; i <= NF; i++)
    if ($i ~ /^w=/) {
      width = substr($i, 3)
      sub(/u$/, "", width)
      width = width * 1e-6
    }
  if (width == "") {
    print "no width in: " $0 > "/dev/stderr"
    exit 1
  }
  printf "%s ad=%.4g as=%.4g pd=%.4g ps=%.4g\n", $0, width * 0.29, width * 0.29, 2 * (width + 0.29), 2 * (width + 0.29)
  next
}

copying {
  print
}

END {
  if (found != count) {
    print "found " found " of " count " cells: " cells > "/dev/stderr"
    exit 1
  }
}
