# The bench slicer tail was in triode

The first bench slicer had an 8 um / 0.5 um tail, which left triode only at tt and loaded the buffer differently at each corner. At 32 um / 0.5 um it stayed in saturation with the first buffer, but the second buffer's lower output common mode (0.70 V at ss_hot) put it back into triode at the slow corners (151 to 154 uA of 200). A 64 um / 0.13 um tail left triode but lost its ratio to DIBL (112 to 174 uA). It is now 320 um / 0.5 um, with 145 to 218 uA over the corners, and still 15 mV inside triode at ss_hot with 165 uA (op bench, `signoff sim ... op`, schematic). The slicer only loads the buffer, so this is left as it is. A buffer with a higher output common mode at the slow corners would clear it.
