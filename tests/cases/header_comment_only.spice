* header
