# Multi-finger output devices did not match their diodes

The proportional pump sank 259 uA and sourced 224 uA at the same code. Its output devices were drawn with nf = 9 against single-finger diodes of the same finger width, and the model gives the two layouts threshold voltages 8 mV apart. The output devices are now mult copies of the diode device (and so are the source switches of their replicas), which brought up and down within 1 %.
