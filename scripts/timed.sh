#!/usr/bin/env bash
# Time one step of a make target
# bash's time counts the CPU of every child the step waited for.
name=$1
shift
TIMEFORMAT="step $name: %R s wall, %U s user, %S s system"
time "$@"
