# No-fill layers and Magic

The kit's metal no-fill layers over the capacitor array were read by Magic as obstructions, and the wiring
capacitance under them was dropped (vgp fell from 86 fF to 7 fF in the extraction). The drawing uses the layer
NoMetFiller, which both of the kit's metal fill scripts honour, with the Activ and GatPoly no-fill layers, and the
extraction is then the same as with no fill layers at all.
