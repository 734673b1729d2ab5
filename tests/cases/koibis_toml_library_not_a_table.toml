library = 3
