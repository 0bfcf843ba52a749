# Model run in a relative folder

`model_run.run` starts vvp inside the run folder but passed it the parameter, write and trace files by the folder's path as given. With a relative folder those paths no longer resolved from inside it, and vvp exited with 255 and no message. The folder and the compiled model are now resolved before vvp starts, and a test runs the model from a relative folder with the compiled model given and with the one in the folder.
