"""nest-tile: DCVSL standard cells for SkyWater SKY130 in a 2.38 um row template."""
