# the cell template's grid on every routing layer, so that each pin's landing points lie on tracks
package require yaml
set template [yaml::yaml2dict -file $::env(UPD_TEMPLATE)]
set x_pitch [dict get $template grid x_pitch]
set y_pitch [dict get $template grid y_pitch]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch $x_pitch -y_offset 0 -y_pitch $y_pitch
}
