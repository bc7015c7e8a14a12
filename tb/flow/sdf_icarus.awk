# OpenSTA's SDF rewritten for Icarus, whose SDF reader takes no COND, stops at a
# DELAY block left empty, and reads IOPATH values in the cell models' unit (ns)
# whatever the TIMESCALE says. Wire delays (INTERCONNECT) and timing checks are
# dropped, so only the cells' own delays are kept.

/^ \(VOLTAGE |^ \(PROCESS |^ \(TEMPERATURE / { next }

# the top cell holds only wire delays
held { held = 0; if ($0 ~ /CELLTYPE "hcg_ctrl"/) { top = 1; next } print " (CELL" }
top { if ($0 ~ /^ \)$/) top = 0; next }
/^ \(CELL$/ { held = 1; next }

skip { if ($0 ~ /^  \)$/) skip = 0; next }
/^  \(TIMINGCHECK/ { skip = 1; next }

# a conditional arc is kept as a plain one
/^ *\(COND / { cond = 1; next }
cond && /^ *\(IOPATH / { sub(/\)$/, "") }
{ cond = 0 }

# ps to ns
/\(IOPATH / {
  line = $0
  out = ""
  while (match(line, /\([-0-9.]+:[-0-9.]+:[-0-9.]+\)/)) {
    split(substr(line, RSTART + 1, RLENGTH - 2), value, ":")
    out = out substr(line, 1, RSTART - 1) sprintf("(%.4f:%.4f:%.4f)", value[1] / 1000, value[2] / 1000, value[3] / 1000)
    line = substr(line, RSTART + RLENGTH)
  }
  $0 = out line
}

{ print }
