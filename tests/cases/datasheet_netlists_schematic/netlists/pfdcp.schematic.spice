* name of the schematic pfdcp in a --schematic run's netlists folder, for the datasheet generator's test
