# Row router of the datasheet test
