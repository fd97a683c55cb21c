# explanations of the synthetic cell's shifts (scrim.compare)
settling: "The extracted wiring slows the bottom plate's ramp."
pedestal: "The hold node's wiring couples to the bottom plate."
sfdr: "The bottom plate's residue depends on the input step."
mc_pedestal: "The same coupling as the pedestal row."
