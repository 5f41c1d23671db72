# routing tracks on the template's grid: Metal2 x pitch 0.48 and Metal1 y pitch 0.42, offsets 0
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
