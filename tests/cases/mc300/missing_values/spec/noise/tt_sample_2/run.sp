* noise bench, one mismatch sample
