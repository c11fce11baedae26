* name of the extracted pfdcp in a sign-off run's netlists folder, for the datasheet generator's test
