[library
cells = ["sg13g2_IOPadIn"]
