# Routing tracks on the cells' own grid: 0.48 um across, 0.42 um up. The
# platform's tracks swap the two on alternate layers and miss the pins.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
