"""palisade: self-trimming clocked comparator on SG13G2."""
