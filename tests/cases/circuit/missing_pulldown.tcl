cell missing_pulldown
inputs A
