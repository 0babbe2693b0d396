# ------------------------------------------------------------------------------
# parray_table.awk    one table row per array from a parray.sp log
# ------------------------------------------------------------------------------

/^[a-z_0-9]+ = / { value[$1] = $3 }

function cell(key, format) {
    return (key in value) ? sprintf(format, value[key]) : "-"
}

END {
    count = split("near back det far zq rs br lq", names, " ")
    split("term_near (up 100)|balun (up 100)|detector (up 1400)|term_far (dn 100)|zq replica (dn 1000)|bias core (dn 2640)|bias-good (dn 3900)|lq replica (dn 4050)", labels, "|")
    for (entry = 1; entry <= count; entry++) {
        name = names[entry]
        row = "| " corner " | " labels[entry]
        for (bit = 0; bit < 5; bit++)
            row = row " | " cell(name "_bit" bit, "%.2f")
        row = row " | " cell(name "_step16", "%.2f") " | " cell(name "_step_min", "%.2f") " | " cell(name "_step_max", "%.2f")
        row = row " | " cell(name "_own_step_min", "%.2f") " | " cell(name "_own_step_max", "%.2f")
        row = row " | " cell(name "_error_pct", "%.2f") " | " cell(name "_scale", "%.3f") " |"
        print row
    }
}
