# Library entry of the datasheet test
