// SPDX-License-Identifier: Apache-2.0
// The yaps CLI: argument parsing and dispatch only.
#include <iostream>
int main(int argc, char **argv) {
  std::cerr << "yaps: under construction\n";
  return 2;
}
