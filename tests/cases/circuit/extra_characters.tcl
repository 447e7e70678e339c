cell extra_characters
inputs A B
pulldown {series A B}x
