# LEF writer, outside the design digest
