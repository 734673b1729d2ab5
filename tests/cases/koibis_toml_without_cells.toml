[library]
schematic = "x.spi"
