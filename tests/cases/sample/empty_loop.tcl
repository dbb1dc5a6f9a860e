# Sample whose loop runs no command
while 1 {}
