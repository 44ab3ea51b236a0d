* att4_pi schematic
