cell given_twice
inputs A
pulldown A
inputs A
