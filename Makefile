# westhermsense: build and test entry points.
#   make        whole-circuit conversion at tt: prints the count, time to first result and power
#   make test   what CI runs: Python tests, the logic bench, signoff run
SHELL := /bin/bash
PYTHON ?= python3
BUILD  := build

.PHONY: all test
all: conversion

# The logic: RTL checks, Verilator bench and the d_cosim library (targets in tb/logic.mk).
include tb/logic.mk
