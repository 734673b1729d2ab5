[other]
cells = ["sg13g2_IOPadIn"]
