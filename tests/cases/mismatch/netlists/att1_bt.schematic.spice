* att1_bt schematic
