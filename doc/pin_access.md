# Pin access

We count the access points of a pin with `esthold/access.py`. A placement class is an orientation (N, FS, FN or S) together with the cell's x offset against the Metal2 tracks and its y offset against the Metal1 tracks of the platform's `make_tracks.tcl`. The pitches give 7 x offsets and 8 y offsets, so 224 classes. An access point is a Via1 centre on both tracks whose Metal1 enclosure, in either orientation, lies inside the union of the pin's Metal1 rectangles and whose Metal2 landing keeps the Mn_b space to other nets' Metal2. We read the A pin of `sg13g2_inv_1` from the kit's GDS as its Metal1.pin shape, 0.315 x 0.33 um, and found access at 12 of the 224 classes, three in each orientation, at the via centres (0.42, 1.68), (0.48, 1.68) and (0.48, 1.74) in cell coordinates. The test `test_kit_inverter_pin_a_has_access_at_twelve_classes` in `tests/test_access.py` makes this count and asserts it.
