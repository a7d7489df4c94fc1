# Layout of the datasheet test
