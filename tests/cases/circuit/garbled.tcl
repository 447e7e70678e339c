cell garbled
inputs A B
pulldown {series A B
