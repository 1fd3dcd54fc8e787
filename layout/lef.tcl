# LEF abstracts of drawn cells

# Write a LEF abstract of the current top cell to path. Magic puts each
# port's connected metal under its PIN and every other shape under OBS.
proc write_lef {path} {
    file mkdir [file dirname $path]
    select top cell
    lef write $path
    select clear
    puts "layout: wrote $path"
}
