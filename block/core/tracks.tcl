# pitch and offset of every routing layer as the technology LEF states them
make_tracks
