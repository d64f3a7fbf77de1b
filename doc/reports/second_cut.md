# Second cut of bsamp on the schematic

<!-- second-cut figures -->
<!-- end of second-cut figures -->
