# Routing tracks

# The platform's own pitches miss the cells' pin grid, so the signal layers
# take 0.48 um across and 0.42 um along the rows.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# top metals at their LEF pitch
make_tracks TopMetal1
make_tracks TopMetal2
