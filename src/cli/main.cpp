#include <iostream>

#include "fira/cli.h"

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  return fira::cli::run(args, std::cout, std::cerr);
}
