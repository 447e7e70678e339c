cell unknown_command
inputs A
set width 0.15
pulldown A
