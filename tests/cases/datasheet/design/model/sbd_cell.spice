* cell model of the datasheet test
