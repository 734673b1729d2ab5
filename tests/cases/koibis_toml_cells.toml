[library]
cells = [{cells}]
