cell nested_braces
inputs A B
pulldown {{series A B}}
