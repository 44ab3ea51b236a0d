* att2_bt schematic
