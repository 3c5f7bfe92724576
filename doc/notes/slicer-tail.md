# The bench slicer tail was in triode

The first bench slicer had an 8 um / 0.5 um tail, which left triode only at tt and loaded the buffer differently at each corner. It is now 32 um / 0.5 um and stays in saturation at all five corners (smallest margin 18 mV, ss_hot).
